loop test unity followers
vin1 in1 0 dc 1
vin2 in2 0 dc 0.5
xw in1 out1 in2 out2 followers
.end

loop test fully differential feedback network
xf ip in op on famp
rfp op ip 9k
rgp ip 0 1k
cnp ip 0 20p
rfn on in 9k
rgn in 0 1k
cnn in 0 20p
.end

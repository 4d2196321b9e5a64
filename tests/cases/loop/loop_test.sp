loop test feedback network
xa n out amp
rf out n 9k
rg n 0 1k
cn n 0 20p
.end

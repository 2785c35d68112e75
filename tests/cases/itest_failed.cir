ITEST after a failed operating point
* two sources in parallel leave the matrix singular
v1 a 0 dc 1
v2 a 0 dc 2
rload a b 276.9k
vtest b 0 dc 0
.control
tran 1n 10n
let itest = -i(vtest)
echo "itest = $&itest"
.endc
.end

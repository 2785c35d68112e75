ITEST printed twice
vtest x 0 dc 0.9
rload x 0 276.9k
.control
op
let itest = -i(vtest)
echo "itest = $&itest"
print itest
.endc
.end

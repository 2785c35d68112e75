ITEST read back with echo
* 0.9 V across 276.9 kohm gives 3.25 uA into the sense source
vtest x 0 dc 0.9
rload x 0 276.9k
.control
op
let itest = -i(vtest)
echo "itest = $&itest"
.endc
.end

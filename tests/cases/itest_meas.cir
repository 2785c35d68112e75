ITEST read back with a transient measure
* the sense source is reversed so that the sunk current reads positive
vtest 0 x dc -0.9
rload x 0 276.9k
cload x 0 1p
.control
tran 10n 1u
meas tran itest avg i(vtest) from=0.5u to=1u
.endc
.end

RC step, tau = 1 us, 0.5 V step down at 2 us
vin in 0 pwl(0 1.2 2u 1.2 2.001u 0.7)
rtau in x 10k
ctau x 0 100p
.control
set wr_singlescale
set wr_vecnames
tran 50n 12u 0 50n
wrdata settle_rc.txt v(x)
.endc
.end

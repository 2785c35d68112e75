One-pole loop gain, A0 = 1000 and a pole at 75 kHz
vin in 0 dc 0 ac 1
egain a 0 in 0 1000
rpole a t 1k
cpole t 0 {1/(2*3.141592653589793*75e3*1e3)}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 10g
wrdata loop_onepole.txt real(v(t)) imag(v(t))
.endc
.end

* swing: output CM and settling error of the unity-gain buffer over the differential output level

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice

* Level and the buffer bench's 100 mV step, in series with each feedback path. The loop holds
* v(outp) - v(outn) at vlevn - vlevp, and the step takes it from level + 50 mV to level - 50 mV,
* so the output CM is read on both sides of the step.
Vlevp fbp midp dc 0
Vlevn fbn midn dc 0
Vstepp midp outp pwl(0 -25m 1u -25m 1.001u 25m)
Vstepn midn outn pwl(0 25m 1u 25m 1.001u -25m)
Rfbp fbp inn 1k
Rfbn fbn inp 1k

* Sweep of the level, one transient a point, figures for tclsh benches/swing_post.tcl
.control
save v(outp) v(outn)
let points = 65
let levels = vector(points)
let before = vector(points)
let after = vector(points)
let commons_before = vector(points)
let commons_after = vector(points)
let index = 0
let level = 0
let half = 0
let minus = 0
while const.index lt const.points
  let const.level = -0.8 + 0.025 * const.index
  let const.half = const.level / 2
  let const.minus = -const.half
  alter vlevp dc = $&const.minus
  alter vlevn dc = $&const.half
  tran 0.2n 1.2u
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  meas tran vd_before find vd at=0.99u
  meas tran vd_after find vd at=1.101u
  meas tran vcm_before avg vcm from=0.9u to=0.99u
  meas tran vcm_after avg vcm from=1.15u to=1.2u
  let const.levels[const.index] = const.level
  let const.before[const.index] = vd_before
  let const.after[const.index] = vd_after
  let const.commons_before[const.index] = vcm_before
  let const.commons_after[const.index] = vcm_after
  let const.index = const.index + 1
  destroy $curplot
end
setplot const
setscale levels
set wr_singlescale
set wr_vecnames
wrdata swing.txt before after commons_before commons_after
.endc
.end

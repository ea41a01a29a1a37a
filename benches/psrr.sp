* psrr: supply rejection at VREF, 1 kHz, buffer loaded
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* Ramp the supply through 10 Ohm, then add 20 mV of ripple at 1 kHz from 200 us.
* This is a transient because at fast_hot no operating point converges by Newton, and
* an AC analysis after ngspice's transient operating point linearises wrongly.
Vsup sup 0 pwl(0 0 20u {vdd})
Vrip rip sup sin(0 20m 1k 200u)
Rsup rip vdd 10

* pins through 1 kOhm, PD low, code 1000
Vhigh high 0 pwl(0 0 20u {vdd})
Rpd pd 0 1k
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

* KLU solves the extracted core's matrix in half the time of the sparse solver; this
* single transient from uic needs no operating point, which KLU fails to find on that core
.option klu

.control
save v(vref) v(vdd) v(xdut.a) v(xdut.b) v(xdut.e)
tran 0.5u 1.2m 0 2u uic

* operating state just before the ripple starts
meas tran volt avg v(vref) from=150u to=200u
meas tran node_a avg v(xdut.a) from=150u to=200u
meas tran node_b avg v(xdut.b) from=150u to=200u
meas tran node_e avg v(xdut.e) from=150u to=200u
if volt > 0.5 & volt < 0.7 & abs(node_a - node_b) < 0.01 & node_e > 0.03
  echo "VREF before the ripple: $&volt V"

  * 1 kHz amplitude of VREF and of the supply pin, from the products of their
  * deviations from the mean with sine and cosine, averaged over the period
  meas tran ref_mean avg v(vref) from=200u to=1.2m
  meas tran sup_mean avg v(vdd) from=200u to=1.2m
  let phase = 2 * pi * 1e3 * (time - 200e-6)
  let ref_sin = (v(vref) - ref_mean) * sin(phase)
  let ref_cos = (v(vref) - ref_mean) * cos(phase)
  let sup_sin = (v(vdd) - sup_mean) * sin(phase)
  let sup_cos = (v(vdd) - sup_mean) * cos(phase)
  meas tran rs avg ref_sin from=200u to=1.2m
  meas tran rc avg ref_cos from=200u to=1.2m
  meas tran ss avg sup_sin from=200u to=1.2m
  meas tran sc avg sup_cos from=200u to=1.2m
  let ripple_ref = 2 * sqrt(rs^2 + rc^2)
  let ripple_sup = 2 * sqrt(ss^2 + sc^2)
  print ripple_ref ripple_sup
  let psrr_db = 20 * log10(ripple_sup / ripple_ref)
  print psrr_db
else
  echo "no figure: the core is not in its operating state"
  print volt node_a node_b node_e
end
.endc
.end

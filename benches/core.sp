* core: VCORE at trim code 1000, the core's loop closed by the op-amp, start-up, trim and buffer
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/powerup.spice

* supply through 10 Ohm, ramped from 0 V in the power-up transient
Vsup src 0 {vdd}
Vramp src sup dc 0 pwl(0 {vdd * powerup} {ramp} 0)
Rsup sup vdd 10

* pins through 1 kOhm, PD high in the power-up transient and low after it, code 1000
Vhigh high 0 pwl(0 {vdd * (1 - powerup)} {ramp} {vdd})
Vpd pdsrc 0 pwl(0 0 {ramp} {vdd * powerup} {release} {vdd * powerup} {release + 10n} 0)
Rpd pdsrc pd 1k
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.control
op
let unbalance = abs(v(xdut.a) - v(xdut.b))
if v(xdut.vcore) > 0.5 & v(xdut.vcore) < 0.7 & unbalance < 0.01 & v(xdut.e) > 0.03
  let vcore_v = v(xdut.vcore)
  print vcore_v
else
  echo "no figure: the core is not in its operating state"
  print v(xdut.vcore) v(xdut.a) v(xdut.b) v(xdut.e)
end
.endc
.end

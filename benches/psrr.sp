* psrr: supply rejection at VREF, 1 kHz, buffer loaded
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/nodeset.spice

* supply through 10 Ohm, 1 V of ripple
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 10

* pins through 1 kOhm, PD low, code 1000
Vhigh high 0 {vdd}
Rpd pd 0 1k
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)

* check the operating point
op
let unbalance = abs(v(xdut.a) - v(xdut.b))
if v(vref) > 0.5 & v(vref) < 0.7 & unbalance < 0.01 & v(xdut.e) > 0.03
  print v(vref)

  * ripple at 1 kHz alone
  ac lin 1 1k 1k
  let psrr_db = -db(v(vref))
  print psrr_db
else
  echo "no figure: the core is not in its operating state"
  print v(vref) v(xdut.a) v(xdut.b) v(xdut.e)
end
.endc
.end

* trim: VREF at every trim code
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* supply ramp through 10 Ohm
Vsup sup 0 pwl(0 0 20u {vdd})
Rsup sup vdd 10

* code k from 100 us + k 30 us; each bit is a pulse train with 10 ns edges through 1 kOhm
.param window = 30u
Vb0 b0 0 pulse(0 {vdd} {100u + window} 10n 10n {window - 10n} {2*window})
Vb1 b1 0 pulse(0 {vdd} {100u + 2*window} 10n 10n {2*window - 10n} {4*window})
Vb2 b2 0 pulse(0 {vdd} {100u + 4*window} 10n 10n {4*window - 10n} {8*window})
Vb3 b3 0 pulse(0 {vdd} {100u + 8*window} 10n 10n {8*window - 10n} {16*window})
Rt3 b3 t3 1k
Rt2 b2 t2 1k
Rt1 b1 t1 1k
Rt0 b0 t0 1k
Rpd pd 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

* KLU solves the extracted core's matrix in half the time of the sparse solver; this
* single transient from uic needs no operating point, which KLU fails to find on that core
.option klu

.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)
tran 0.2u 580u uic

* sample the last 5 us of each window
let codes = vector(16)
let volts = vector(16)
let dead = 0
let k = 0
while k < 16
  let stop = 100e-6 + (k + 1) * 30e-6
  let start = stop - 5e-6
  meas tran volt avg v(vref) from=$&start to=$&stop
  meas tran node_a avg v(xdut.a) from=$&start to=$&stop
  meas tran node_b avg v(xdut.b) from=$&start to=$&stop
  meas tran node_e avg v(xdut.e) from=$&start to=$&stop
  if volt > 0.5 & volt < 0.7 & abs(node_a - node_b) < 0.01 & node_e > 0.03
    echo "code $&k: VREF $&volt V"
  else
    echo "code $&k: the core is not in its operating state"
    let dead = dead + 1
  end
  let codes[k] = k
  let volts[k] = volt
  let k = k + 1
end

* write the table only when every code is in the operating state
if dead = 0
  setplot new
  let code = tran1.codes
  let vref = tran1.volts
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata trim.txt v(vref)
else
  echo "no figure: the codes are not all in the operating state"
end
.endc
.end

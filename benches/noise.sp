* noise: VREF noise from 0.1 to 10 Hz
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/powerup.spice

* supply through 10 Ohm, the noise input source, ramped from 0 V in the power-up transient
Vsup src 0 dc {vdd} ac 1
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

* Keep the sparse solver, because KLU returns wrong .noise results.
.option sparse

.control
* check the operating point
op
let unbalance = abs(v(xdut.a) - v(xdut.b))
if v(vref) > 0.5 & v(vref) < 0.7 & unbalance < 0.01 & v(xdut.e) > 0.03
  print v(vref)

  * sweep with Vsup as the input
  noise v(vref) vsup dec 20 0.1 10
  let density = noise1.onoise_spectrum
  let freq = noise1.frequency
  let at_1hz = 20

  * density at 1 Hz, the 21st point of the sweep
  if abs(freq[at_1hz] - 1) < 1e-6
    let vn_1hz_nv = density[at_1hz] * 1e9
    print vn_1hz_nv
  else
    echo "no figure: the sweep has no point at 1 Hz"
  end

  * integrated from 0.1 to 10 Hz
  let vn_uvrms = noise2.onoise_total * 1e6
  print vn_uvrms
else
  echo "no figure: the core is not in its operating state"
  print v(vref) v(xdut.a) v(xdut.b) v(xdut.e)
end
.endc
.end

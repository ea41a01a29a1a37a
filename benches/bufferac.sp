* bufferac: phase margin of the VREF buffer, cut between VREF and FB, by AC analysis
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/cuts.spice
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

XDUT vdd 0 pd t3 t2 t1 t0 vref fb quasibandgap_fb_cut
XLOAD vref 0 vref_load

* Give FB the guess of VREF, so that Newton starts both sides of the cut in place.
.nodeset v(fb)={g_vref}

* Tian probes, injecting into the loaded output
Vprobe vref fb dc 0 ac 1
Iprobe 0 vref dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e) i(vprobe)

* check the operating point
op
let unbalance = abs(v(xdut.a) - v(xdut.b))
if v(vref) > 0.5 & v(vref) < 0.7 & unbalance < 0.01 & v(xdut.e) > 0.03
  print v(vref)

  * voltage injection, then current injection
  ac dec 20 1 1g
  set run1 = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g

  * write both runs for the loop gain
  let vx1_re = real({$run1}.v(vref))
  let vx1_im = imag({$run1}.v(vref))
  let ix1_re = real({$run1}.i(vprobe))
  let ix1_im = imag({$run1}.i(vprobe))
  let vx2_re = real(v(vref))
  let vx2_im = imag(v(vref))
  let ix2_re = real(i(vprobe))
  let ix2_im = imag(i(vprobe))
  wrdata bufferac.dat vx1_re vx1_im ix1_re ix1_im vx2_re vx2_im ix2_re ix2_im
else
  echo "no figure: the core is not in its operating state"
  print v(vref) v(xdut.a) v(xdut.b) v(xdut.e)
end
.endc
.end

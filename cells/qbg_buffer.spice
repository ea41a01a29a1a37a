* qbg_buffer: VREF output buffer
.subckt qbg_buffer VDD VSS INP FB OUT IB PD

* Bias diode, the unit of every NMOS mirror below
* At 2/2 um the tail stays saturated with 0.17 V across it (INP 0.557 V, slow_cold).
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Tail, three units (3 x IB) to set the slew rate into Cc
XMT1 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMT2 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMT3 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Tail footer, minimum L for the lowest NMOS leakage in power-down
* Its gate is the hold timer's ramp, so the tail comes on over about 1 us.
XMFT FOOT TM VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Input pair, 75 um2 each for offset, W/L 0.12 keeps gm/Id near 10 so that Cc stays small
XM1 C1 INP TAIL VSS sg13_lv_nmos w=3u l=25u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM2 C2 FB TAIL VSS sg13_lv_nmos w=3u l=25u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* Self-cascode of the pair
* A long NMOS here has an Early voltage of only about 5 V. The short wide device on
* the same gate has a higher threshold, so it holds the pair drains at 0.14 to 0.34 V
* without a bias line and lifts the first-stage gain from about 65 to about 270.
XM1C N1 INP C1 VSS sg13_lv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u
XM2C D2 FB C2 VSS sg13_lv_nmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u

* Mirror load, 60 um2 each for offset, W/L 0.6 so that M4 stays saturated at fast_hot
XM3 X3 D2 VDD VDD sg13_lv_pmos w=6u l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM4 N1 D2 VDD VDD sg13_lv_pmos w=6u l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Source-drain match of M3 to M4
* The 180 kOhm drops 0.1 to 0.2 V so that M3 sees the VDD - VGS(M6) that M4 sees.
* Without it the systematic offset reaches 0.8 mV at fast_hot.
XRM X3 D2 VSS rppd w=0.5u l=350u

* Second stage, W/L 20 in weak inversion for gm, L 0.5 for low leakage when off
XM6 OUT N1 VDD VDD sg13_lv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u

* Sink, two units (2 x IB), which with the load current sets gm of M6
XMS1 OUT IB VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMS2 OUT IB VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Miller compensation, 1.2 pF and 200 kOhm
* Rz puts a left-half-plane zero just below the crossover. It is rppd because rhigh
* would move that zero by a factor of two over the corners.
XCC N1 NZ cap_cmim w=28u l=28u
XRZ NZ OUT VSS rppd w=0.5u l=400u

* Power-down and hold: M6 off, OUT held low, the bias line held low in power-down only
* The pull-up has L 0.5 because a minimum-L PMOS leaks nanoamperes into N1 at fast_hot.
* The NMOS pull-downs have minimum L for the lowest leakage.
XMPU N1 REL VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPD OUT HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMBOFF IB PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Hold timer: the buffer stays off until the core loop has settled
* A copy of IB charges TM from 0 V, so the count starts only once the core carries current,
* after power-down and at power-up alike. HOLD falls 6 to 8 us after the core starts.
XMTN ND IB VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMTD ND ND VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMTC TM ND VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCT TM VSS cap_cmim w=20u l=20u
XMTR TM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Two inverters to HOLD and REL
XMH1N HOLD TM VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMH1P HOLD TM VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMH2N REL HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMH2P REL HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* Input capacitor, 1 pF, against the kick of the pair's gates on the high-impedance tap node
* when the tail comes on
XCIN INP VSS cap_cmim w=26u l=26u

* Wire loads
XWN1 N1 VSS cparasitic c=5f
XWOUT OUT VSS cparasitic c=20f
XWIB IB VSS cparasitic c=10f

.ends qbg_buffer

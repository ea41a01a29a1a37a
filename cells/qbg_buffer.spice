* qbg_buffer: VREF output buffer
.subckt qbg_buffer VDD VSS INP FB OUT IB PD PD_B RB STARTED

* Bias diode, the unit of every NMOS mirror below
* At 2/2 um the tail stays saturated with 0.17 V across it (INP 0.557 V, slow_cold).
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Tail, three units (3 x IB) to set the slew rate into Cc
XMT1 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMT2 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMT3 TAIL IB FOOT VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Tail footer, minimum L for the lowest NMOS leakage in power-down
XMFT FOOT PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Input pair, 75 um2 each for offset
* L 12.5 um: the channel charge that M1 takes from the high-impedance tap node as its
* current changes goes with L squared, a quarter of that at L 25 um.
XM1 C1 INP S1 VSS sg13_lv_nmos w=6u l=12.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM2 C2 FB S2 VSS sg13_lv_nmos w=6u l=12.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Release devices under the pair, M1S on the hold ramp RB and M2S, its match, always on
* While RB rises, M1S limits the input side and OUT follows RB up, and once RB is well
* above VCORE both are switches of about 1 kOhm. A small keep-alive current under each
* input defines its source while M1S is open.
XM1S S1 RB TAIL VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM2S S2 PD_B TAIL VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMK1 S1 IB FOOT VSS sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.3u pd=1.3u ; about IB / 27
XMK2 S2 IB FOOT VSS sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.3u pd=1.3u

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

* Miller compensation, 3 pF and 80 kOhm, for the pair's gm at L 12.5 um
* Rz puts a left-half-plane zero just below the crossover. It is rppd because rhigh
* would move that zero by a factor of two over the corners.
XCC N1 NZ cap_cmim w=45u l=45u
XRZ NZ OUT VSS rppd w=0.5u l=160u

* Power-down: M6 off, OUT held low, the bias line held low
* The pull-up has L 0.5 because a minimum-L PMOS leaks nanoamperes into N1 at fast_hot.
* The NMOS pull-downs have minimum L for the lowest leakage.
XMPU N1 PD_B VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPD OUT PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMBOFF IB PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Hold: N1 pulled up while the start-up kicks, so M6 is off and OUT sits at VSS on its sinks
XMHU N1 STARTED VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Input capacitor, 1 pF, against the kick of the pair's gates on the high-impedance tap node
* when the tail comes on
XCIN INP VSS cap_cmim w=26u l=26u

* Wire loads
XWN1 N1 VSS cparasitic c=5f
XWOUT OUT VSS cparasitic c=20f
XWIB IB VSS cparasitic c=10f

.ends qbg_buffer

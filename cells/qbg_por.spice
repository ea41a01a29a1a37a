* qbg_por: supply detector for the output hold
.subckt qbg_por VDD VSS PD OK

* Invert PD
XMPI PD_B PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5, off with VDD across it in power-down
XMNI PD_B PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum L, off while running

* Compare the junction currents, Q2 64 times the area of Q1
* Every instance draws its own area error of 10 %, so Q1 has eight instances and Q2 64 of Nx=8.
* Against a ratio of 8, a ratio of 64 halves the trip error from an area error and cuts that from a
* mirror error by a quarter.
* The bases sit on VDD at all times, and the footer below RH cuts the current in power-down.
* selft=0, as tens of nA make no self-heating.
XQ1_1 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_2 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_5 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_6 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_7 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ1_8 C1 VDD E1 VSS npn13G2 Nx=1 selft=0
XQ2_1 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_2 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_3 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_4 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_5 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_6 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_7 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_8 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_9 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_10 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_11 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_12 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_13 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_14 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_15 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_16 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_17 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_18 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_19 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_20 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_21 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_22 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_23 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_24 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_25 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_26 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_27 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_28 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_29 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_30 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_31 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_32 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_33 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_34 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_35 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_36 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_37 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_38 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_39 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_40 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_41 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_42 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_43 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_44 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_45 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_46 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_47 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_48 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_49 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_50 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_51 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_52 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_53 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_54 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_55 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_56 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_57 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_58 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_59 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_60 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_61 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_62 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_63 MIR VDD E2 VSS npn13G2 Nx=8 selft=0
XQ2_64 MIR VDD E2 VSS npn13G2 Nx=8 selft=0

* Set the trip in rhigh units of 0.5/69 um (about 220 kOhm)
XR1_1 E2 N1_1 VSS rhigh w=0.5u l=69u ; 12 units, VT ln 64 / R1 = 40 nA a side at the trip, 27 C
XR1_2 N1_1 N1_2 VSS rhigh w=0.5u l=69u
XR1_3 N1_2 N1_3 VSS rhigh w=0.5u l=69u
XR1_4 N1_3 N1_4 VSS rhigh w=0.5u l=69u
XR1_5 N1_4 N1_5 VSS rhigh w=0.5u l=69u
XR1_6 N1_5 N1_6 VSS rhigh w=0.5u l=69u
XR1_7 N1_6 N1_7 VSS rhigh w=0.5u l=69u
XR1_8 N1_7 N1_8 VSS rhigh w=0.5u l=69u
XR1_9 N1_8 N1_9 VSS rhigh w=0.5u l=69u
XR1_10 N1_9 N1_10 VSS rhigh w=0.5u l=69u
XR1_11 N1_10 N1_11 VSS rhigh w=0.5u l=69u
XR1_12 N1_11 E1 VSS rhigh w=0.5u l=69u
XR2_1 E1 N2_1 VSS rhigh w=0.5u l=69u ; 27 units, trip near 1.03 V at 27 C
XR2_2 N2_1 N2_2 VSS rhigh w=0.5u l=69u
XR2_3 N2_2 N2_3 VSS rhigh w=0.5u l=69u
XR2_4 N2_3 N2_4 VSS rhigh w=0.5u l=69u
XR2_5 N2_4 N2_5 VSS rhigh w=0.5u l=69u
XR2_6 N2_5 N2_6 VSS rhigh w=0.5u l=69u
XR2_7 N2_6 N2_7 VSS rhigh w=0.5u l=69u
XR2_8 N2_7 N2_8 VSS rhigh w=0.5u l=69u
XR2_9 N2_8 N2_9 VSS rhigh w=0.5u l=69u
XR2_10 N2_9 N2_10 VSS rhigh w=0.5u l=69u
XR2_11 N2_10 N2_11 VSS rhigh w=0.5u l=69u
XR2_12 N2_11 N2_12 VSS rhigh w=0.5u l=69u
XR2_13 N2_12 N2_13 VSS rhigh w=0.5u l=69u
XR2_14 N2_13 N2_14 VSS rhigh w=0.5u l=69u
XR2_15 N2_14 N2_15 VSS rhigh w=0.5u l=69u
XR2_16 N2_15 N2_16 VSS rhigh w=0.5u l=69u
XR2_17 N2_16 N2_17 VSS rhigh w=0.5u l=69u
XR2_18 N2_17 N2_18 VSS rhigh w=0.5u l=69u
XR2_19 N2_18 N2_19 VSS rhigh w=0.5u l=69u
XR2_20 N2_19 N2_20 VSS rhigh w=0.5u l=69u
XR2_21 N2_20 N2_21 VSS rhigh w=0.5u l=69u
XR2_22 N2_21 N2_22 VSS rhigh w=0.5u l=69u
XR2_23 N2_22 N2_23 VSS rhigh w=0.5u l=69u
XR2_24 N2_23 N2_24 VSS rhigh w=0.5u l=69u
XR2_25 N2_24 N2_25 VSS rhigh w=0.5u l=69u
XR2_26 N2_25 N2_26 VSS rhigh w=0.5u l=69u
XR2_27 N2_26 TAP VSS rhigh w=0.5u l=69u
XRH TAP FOOT VSS rhigh w=0.5u l=69u ; one unit, shorted by XMH while OK is high
XCG E2 VSS cap_cmim w=36u l=36u ; 1.9 pF, above the 1.2 pF of the Q2 junctions, so a rising supply drives no current through R1

* Cut the emitter network in power-down
XMF1 FOOT PD_B FS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series for low leakage, kOhms against 6 MOhm
XMF2 FS PD_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMF1

* Copy R1 into the Q1 collector
* At the trip the second stage turns with CMP 14 mV below MIR. Eleven units then give Q1 the
* collector-emitter voltage of Q2, so that saturation at 85 C takes the same share of both currents.
XRX_1 CMP NX_1 VSS rhigh w=0.5u l=69u ; eleven units, R1 less the 14 mV
XRX_2 NX_1 NX_2 VSS rhigh w=0.5u l=69u
XRX_3 NX_2 NX_3 VSS rhigh w=0.5u l=69u
XRX_4 NX_3 NX_4 VSS rhigh w=0.5u l=69u
XRX_5 NX_4 NX_5 VSS rhigh w=0.5u l=69u
XRX_6 NX_5 NX_6 VSS rhigh w=0.5u l=69u
XRX_7 NX_6 NX_7 VSS rhigh w=0.5u l=69u
XRX_8 NX_7 NX_8 VSS rhigh w=0.5u l=69u
XRX_9 NX_8 NX_9 VSS rhigh w=0.5u l=69u
XRX_10 NX_9 NX_10 VSS rhigh w=0.5u l=69u
XRX_11 NX_10 C1 VSS rhigh w=0.5u l=69u
XCB CMP VDD cap_cmim w=10u l=10u ; 0.15 pF, holds CMP up with VDD on a fast ramp while the mirror is still off

* Switch the hysteresis through an RC of about 40 ns
XRHY OK HYS VSS rhigh w=0.5u l=300u ; about 0.9 MOhm
XCHY HYS VSS cap_cmim w=5u l=5u ; about 40 fF
XMH TAP HYS FOOT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kOhm against 220 kOhm, off in power-down

* Mirror the collector currents
XMD MIR MIR VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u ; 128 um2 for about 1 % current mismatch, fingers of 8 um
XMO CMP MIR VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u ; as XMD

* Turn CMP into a level
XML LEG MIR VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMP2
XMN3 LEG LEG VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 2 for a close copy at a few nA
XMN2 GOOD LEG VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 1.5 times XMN3, so GOOD stays low while CMP equals MIR
XMP2 GOOD CMP VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on CMP

* Hold MIR, CMP and GOOD in power-down
XMPD1 MIR PD_B VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5 for low leakage while running
XMPD2 CMP PD_B VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMPD1
XMND GOOD PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum L, off while running

* Pull E2 and MIR down for about 0.3 us after PD falls
* In power-down the emitters float up towards VDD. Pulling them down from Q2 makes the wake start
* with Q2 ahead of Q1 and the mirror on, so the state approaches its end from the side where OK is low.
XMDP HOLD PD_B VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5, off while running
XMDN HOLD PD_B HR VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum size, off in power-down
XRD_1 HR ND_1 VSS rhigh w=0.5u l=69u ; eight units, about 1.8 MOhm
XRD_2 ND_1 ND_2 VSS rhigh w=0.5u l=69u
XRD_3 ND_2 ND_3 VSS rhigh w=0.5u l=69u
XRD_4 ND_3 ND_4 VSS rhigh w=0.5u l=69u
XRD_5 ND_4 ND_5 VSS rhigh w=0.5u l=69u
XRD_6 ND_5 ND_6 VSS rhigh w=0.5u l=69u
XRD_7 ND_6 ND_7 VSS rhigh w=0.5u l=69u
XRD_8 ND_7 VSS VSS rhigh w=0.5u l=69u
XCD HOLD VSS cap_cmim w=10u l=10u ; 0.15 pF, about 0.3 us with RD
XMK1 E2 HOLD SK1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; four in series, microamps at wake, 0.1 nA while running
XMK2 SK1 HOLD SK2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMK3 SK2 PD_B SK3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMK4 SK3 PD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMM1 MIR HOLD SM1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMM2 SM1 HOLD SM2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMM3 SM2 PD_B SM3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1
XMM4 SM3 PD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMK1

* Tie CMP to MIR for about a microsecond after PD falls
XRE_1 PD_B NE_1 VSS rhigh w=0.5u l=69u ; 14 units, about 3 MOhm
XRE_2 NE_1 NE_2 VSS rhigh w=0.5u l=69u
XRE_3 NE_2 NE_3 VSS rhigh w=0.5u l=69u
XRE_4 NE_3 NE_4 VSS rhigh w=0.5u l=69u
XRE_5 NE_4 NE_5 VSS rhigh w=0.5u l=69u
XRE_6 NE_5 NE_6 VSS rhigh w=0.5u l=69u
XRE_7 NE_6 NE_7 VSS rhigh w=0.5u l=69u
XRE_8 NE_7 NE_8 VSS rhigh w=0.5u l=69u
XRE_9 NE_8 NE_9 VSS rhigh w=0.5u l=69u
XRE_10 NE_9 NE_10 VSS rhigh w=0.5u l=69u
XRE_11 NE_10 NE_11 VSS rhigh w=0.5u l=69u
XRE_12 NE_11 NE_12 VSS rhigh w=0.5u l=69u
XRE_13 NE_12 NE_13 VSS rhigh w=0.5u l=69u
XRE_14 NE_13 EQB VSS rhigh w=0.5u l=69u
XCEQ EQB VSS cap_cmim w=18u l=18u ; 0.49 pF, about 1.5 us with RE
XMEQ CMP EQB MIR VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5, off while running

* Drive OK
XMI1P BAD GOOD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5, off with VDD across it while OK is high
XMI1N BAD GOOD STACK VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series, off with VDD across them
XMI1S STACK GOOD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMI1N
XMI2P OK BAD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L 0.5, off with VDD across it in power-down
XMI2N OK BAD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum L, off while OK is high

* Add wire loads
XWCMP CMP VSS cparasitic c=2f
XWMIR MIR VSS cparasitic c=2f
XWLEG LEG VSS cparasitic c=2f
XWGOOD GOOD VSS cparasitic c=2f
XWBAD BAD VSS cparasitic c=2f
XWE1 E1 VSS cparasitic c=2f
XWE2 E2 VSS cparasitic c=2f
XWC1 C1 VSS cparasitic c=2f
XWHOLD HOLD VSS cparasitic c=2f
XWEQB EQB VSS cparasitic c=2f

.ends qbg_por

* qbg_startup: start-up released by the junction branch
.subckt qbg_startup VDD VSS A PG PD PD_B

* weak pull-up on the sense node, 25 to 35 nA over corners while PD is low
XMPU1 NPU PD VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u
XMPU2 S PD NPU VDD sg13_lv_pmos w=0.15u l=100u as=0.05e-12 ad=0.05e-12 ps=0.9u pd=0.9u

* sense: copies of the Q1 junction current, 180 nA or more once the core runs
XQS1 S A VSS VSS npn13G2 Nx=1 selft=0
XQS2 S A VSS VSS npn13G2 Nx=1 selft=0
XQS3 S A VSS VSS npn13G2 Nx=1 selft=0
XQS4 S A VSS VSS npn13G2 Nx=1 selft=0
XQS5 S A VSS VSS npn13G2 Nx=1 selft=0
XQS6 S A VSS VSS npn13G2 Nx=1 selft=0
XQS7 S A VSS VSS npn13G2 Nx=1 selft=0
XQS8 S A VSS VSS npn13G2 Nx=1 selft=0

* precharge the sense node high in power-down, so the kick starts at the PD edge
XMPRE S PD_B VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09e-12 ad=0.09e-12 ps=1.2u pd=1.2u ; 1 um, low leakage when off

* kick: pulls the mirror gates down while the junctions carry nothing
XMK PG S NK VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u ; short L, off after release
XMKF NK PD_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3e-12 ad=0.3e-12 ps=2.6u pd=2.6u ; footer, off in power-down
.ends qbg_startup

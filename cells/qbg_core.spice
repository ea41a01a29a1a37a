* qbg_core: Banba core with injection branch
* Typed out by cells/make_qbg_core.py, which holds the sizes and their reasons; edit the script.
.subckt qbg_core VDD VSS PD PG VCP A B E D1 D2 TAIL IB_BUF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* header, L = 1 um because a short PMOS leaks 4 nA/um at fast_hot and a 1 um one 0.15 nA/um;
* 30 um wide for a drop of 5 mV
XMH VDDM PD VDD VDD sg13_lv_pmos w=30u l=1u as=9e-12 ad=9e-12 ps=60.6u pd=60.6u

* mirror in half units of 9/25 um, each with its own 20/1 um cascode:
* every output drain then sits at one voltage, so the ratios hold against the supply;
* the units are wide for a low saturation voltage, as the stack above T0 has 0.44 V at
* fast_hot and 1.08 V; the buffer bias M6 is one half unit
XM1_1 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1_2 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1_3 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1_4 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1_5 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1_6 CA PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM1C_1 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM1C_2 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM1C_3 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM1C_4 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM1C_5 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM1C_6 A VCP CA VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM2_1 CB PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM2_2 CB PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM2C_1 B VCP CB VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM2C_2 B VCP CB VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM3_1 CF PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM3_2 CF PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM3_3 CF PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM3_4 CF PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM3C_1 F VCP CF VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM3C_2 F VCP CF VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM3C_3 F VCP CF VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM3C_4 F VCP CF VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM4_1 CT PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM4_2 CT PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM4C_1 T0 VCP CT VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM4C_2 T0 VCP CT VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u
XM6_1 CI PG VDDM VDD sg13_lv_pmos w=9u l=25u as=2.7e-12 ad=2.7e-12 ps=18.6u pd=18.6u
XM6C_1 IB_BUF VCP CI VDD sg13_lv_pmos w=20u l=1u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u

* junctions, Q2 N times and Q3 P N times the Q1 area, in many instances for the area mismatch;
* selft=0 as 40 nA makes no self-heating
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_9 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_10 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_11 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_12 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_13 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_14 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_15 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_16 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_17 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_18 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_19 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_20 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_21 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_22 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_23 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_24 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_25 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_26 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_27 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_28 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_29 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_30 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_31 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_32 A A VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 B B E VSS npn13G2 Nx=4 selft=0
XQ2_2 B B E VSS npn13G2 Nx=4 selft=0
XQ2_3 B B E VSS npn13G2 Nx=4 selft=0
XQ2_4 B B E VSS npn13G2 Nx=4 selft=0
XQ2_5 B B E VSS npn13G2 Nx=4 selft=0
XQ2_6 B B E VSS npn13G2 Nx=4 selft=0
XQ2_7 B B E VSS npn13G2 Nx=4 selft=0
XQ2_8 B B E VSS npn13G2 Nx=4 selft=0
XQ2_9 B B E VSS npn13G2 Nx=4 selft=0
XQ2_10 B B E VSS npn13G2 Nx=4 selft=0
XQ2_11 B B E VSS npn13G2 Nx=4 selft=0
XQ2_12 B B E VSS npn13G2 Nx=4 selft=0
XQ2_13 B B E VSS npn13G2 Nx=4 selft=0
XQ2_14 B B E VSS npn13G2 Nx=4 selft=0
XQ2_15 B B E VSS npn13G2 Nx=4 selft=0
XQ2_16 B B E VSS npn13G2 Nx=4 selft=0
XQ2_17 B B E VSS npn13G2 Nx=4 selft=0
XQ2_18 B B E VSS npn13G2 Nx=4 selft=0
XQ2_19 B B E VSS npn13G2 Nx=4 selft=0
XQ2_20 B B E VSS npn13G2 Nx=4 selft=0
XQ2_21 B B E VSS npn13G2 Nx=4 selft=0
XQ2_22 B B E VSS npn13G2 Nx=4 selft=0
XQ2_23 B B E VSS npn13G2 Nx=4 selft=0
XQ2_24 B B E VSS npn13G2 Nx=4 selft=0
XQ2_25 B B E VSS npn13G2 Nx=4 selft=0
XQ2_26 B B E VSS npn13G2 Nx=4 selft=0
XQ2_27 B B E VSS npn13G2 Nx=4 selft=0
XQ2_28 B B E VSS npn13G2 Nx=4 selft=0
XQ2_29 B B E VSS npn13G2 Nx=4 selft=0
XQ2_30 B B E VSS npn13G2 Nx=4 selft=0
XQ2_31 B B E VSS npn13G2 Nx=4 selft=0
XQ2_32 B B E VSS npn13G2 Nx=4 selft=0
XQ2_33 B B E VSS npn13G2 Nx=4 selft=0
XQ2_34 B B E VSS npn13G2 Nx=4 selft=0
XQ2_35 B B E VSS npn13G2 Nx=4 selft=0
XQ2_36 B B E VSS npn13G2 Nx=4 selft=0
XQ2_37 B B E VSS npn13G2 Nx=4 selft=0
XQ2_38 B B E VSS npn13G2 Nx=4 selft=0
XQ2_39 B B E VSS npn13G2 Nx=4 selft=0
XQ2_40 B B E VSS npn13G2 Nx=4 selft=0
XQ2_41 B B E VSS npn13G2 Nx=4 selft=0
XQ2_42 B B E VSS npn13G2 Nx=4 selft=0
XQ2_43 B B E VSS npn13G2 Nx=4 selft=0
XQ2_44 B B E VSS npn13G2 Nx=4 selft=0
XQ2_45 B B E VSS npn13G2 Nx=4 selft=0
XQ2_46 B B E VSS npn13G2 Nx=4 selft=0
XQ2_47 B B E VSS npn13G2 Nx=4 selft=0
XQ2_48 B B E VSS npn13G2 Nx=4 selft=0
XQ2_49 B B E VSS npn13G2 Nx=4 selft=0
XQ2_50 B B E VSS npn13G2 Nx=4 selft=0
XQ2_51 B B E VSS npn13G2 Nx=4 selft=0
XQ2_52 B B E VSS npn13G2 Nx=4 selft=0
XQ2_53 B B E VSS npn13G2 Nx=4 selft=0
XQ2_54 B B E VSS npn13G2 Nx=4 selft=0
XQ2_55 B B E VSS npn13G2 Nx=4 selft=0
XQ2_56 B B E VSS npn13G2 Nx=4 selft=0
XQ2_57 B B E VSS npn13G2 Nx=4 selft=0
XQ2_58 B B E VSS npn13G2 Nx=4 selft=0
XQ2_59 B B E VSS npn13G2 Nx=4 selft=0
XQ2_60 B B E VSS npn13G2 Nx=4 selft=0
XQ2_61 B B E VSS npn13G2 Nx=4 selft=0
XQ2_62 B B E VSS npn13G2 Nx=4 selft=0
XQ2_63 B B E VSS npn13G2 Nx=4 selft=0
XQ2_64 B B E VSS npn13G2 Nx=4 selft=0
XQ3_1 F F E VSS npn13G2 Nx=8 selft=0
XQ3_2 F F E VSS npn13G2 Nx=8 selft=0
XQ3_3 F F E VSS npn13G2 Nx=8 selft=0
XQ3_4 F F E VSS npn13G2 Nx=8 selft=0
XQ3_5 F F E VSS npn13G2 Nx=8 selft=0
XQ3_6 F F E VSS npn13G2 Nx=8 selft=0
XQ3_7 F F E VSS npn13G2 Nx=8 selft=0
XQ3_8 F F E VSS npn13G2 Nx=8 selft=0
XQ3_9 F F E VSS npn13G2 Nx=8 selft=0
XQ3_10 F F E VSS npn13G2 Nx=8 selft=0
XQ3_11 F F E VSS npn13G2 Nx=8 selft=0
XQ3_12 F F E VSS npn13G2 Nx=8 selft=0
XQ3_13 F F E VSS npn13G2 Nx=8 selft=0
XQ3_14 F F E VSS npn13G2 Nx=8 selft=0
XQ3_15 F F E VSS npn13G2 Nx=8 selft=0
XQ3_16 F F E VSS npn13G2 Nx=8 selft=0
XQ3_17 F F E VSS npn13G2 Nx=8 selft=0
XQ3_18 F F E VSS npn13G2 Nx=8 selft=0
XQ3_19 F F E VSS npn13G2 Nx=8 selft=0
XQ3_20 F F E VSS npn13G2 Nx=8 selft=0
XQ3_21 F F E VSS npn13G2 Nx=8 selft=0
XQ3_22 F F E VSS npn13G2 Nx=8 selft=0
XQ3_23 F F E VSS npn13G2 Nx=8 selft=0
XQ3_24 F F E VSS npn13G2 Nx=8 selft=0
XQ3_25 F F E VSS npn13G2 Nx=8 selft=0
XQ3_26 F F E VSS npn13G2 Nx=8 selft=0
XQ3_27 F F E VSS npn13G2 Nx=8 selft=0
XQ3_28 F F E VSS npn13G2 Nx=8 selft=0
XQ3_29 F F E VSS npn13G2 Nx=8 selft=0
XQ3_30 F F E VSS npn13G2 Nx=8 selft=0
XQ3_31 F F E VSS npn13G2 Nx=8 selft=0
XQ3_32 F F E VSS npn13G2 Nx=8 selft=0
XQ3_33 F F E VSS npn13G2 Nx=8 selft=0
XQ3_34 F F E VSS npn13G2 Nx=8 selft=0
XQ3_35 F F E VSS npn13G2 Nx=8 selft=0
XQ3_36 F F E VSS npn13G2 Nx=8 selft=0
XQ3_37 F F E VSS npn13G2 Nx=8 selft=0
XQ3_38 F F E VSS npn13G2 Nx=8 selft=0
XQ3_39 F F E VSS npn13G2 Nx=8 selft=0
XQ3_40 F F E VSS npn13G2 Nx=8 selft=0
XQ3_41 F F E VSS npn13G2 Nx=8 selft=0
XQ3_42 F F E VSS npn13G2 Nx=8 selft=0
XQ3_43 F F E VSS npn13G2 Nx=8 selft=0
XQ3_44 F F E VSS npn13G2 Nx=8 selft=0
XQ3_45 F F E VSS npn13G2 Nx=8 selft=0
XQ3_46 F F E VSS npn13G2 Nx=8 selft=0
XQ3_47 F F E VSS npn13G2 Nx=8 selft=0
XQ3_48 F F E VSS npn13G2 Nx=8 selft=0
XQ3_49 F F E VSS npn13G2 Nx=8 selft=0
XQ3_50 F F E VSS npn13G2 Nx=8 selft=0
XQ3_51 F F E VSS npn13G2 Nx=8 selft=0
XQ3_52 F F E VSS npn13G2 Nx=8 selft=0
XQ3_53 F F E VSS npn13G2 Nx=8 selft=0
XQ3_54 F F E VSS npn13G2 Nx=8 selft=0
XQ3_55 F F E VSS npn13G2 Nx=8 selft=0
XQ3_56 F F E VSS npn13G2 Nx=8 selft=0
XQ3_57 F F E VSS npn13G2 Nx=8 selft=0
XQ3_58 F F E VSS npn13G2 Nx=8 selft=0
XQ3_59 F F E VSS npn13G2 Nx=8 selft=0
XQ3_60 F F E VSS npn13G2 Nx=8 selft=0
XQ3_61 F F E VSS npn13G2 Nx=8 selft=0
XQ3_62 F F E VSS npn13G2 Nx=8 selft=0
XQ3_63 F F E VSS npn13G2 Nx=8 selft=0
XQ3_64 F F E VSS npn13G2 Nx=8 selft=0

* R2B = 288 units, R2A = R2B / J, R2F = R2B / P, R1 = 18 units carrying (1 + P)
* times the PTAT current; R3 = 176 units, code k taps 176 - k units, so code 1000 sits at 168
XR2B_1 B R2B_287 VSS rhigh w=3u l=8u
XR2B_2 R2B_287 R2B_286 VSS rhigh w=3u l=8u
XR2B_3 R2B_286 R2B_285 VSS rhigh w=3u l=8u
XR2B_4 R2B_285 R2B_284 VSS rhigh w=3u l=8u
XR2B_5 R2B_284 R2B_283 VSS rhigh w=3u l=8u
XR2B_6 R2B_283 R2B_282 VSS rhigh w=3u l=8u
XR2B_7 R2B_282 R2B_281 VSS rhigh w=3u l=8u
XR2B_8 R2B_281 R2B_280 VSS rhigh w=3u l=8u
XR2B_9 R2B_280 R2B_279 VSS rhigh w=3u l=8u
XR2B_10 R2B_279 R2B_278 VSS rhigh w=3u l=8u
XR2B_11 R2B_278 R2B_277 VSS rhigh w=3u l=8u
XR2B_12 R2B_277 R2B_276 VSS rhigh w=3u l=8u
XR2B_13 R2B_276 R2B_275 VSS rhigh w=3u l=8u
XR2B_14 R2B_275 R2B_274 VSS rhigh w=3u l=8u
XR2B_15 R2B_274 R2B_273 VSS rhigh w=3u l=8u
XR2B_16 R2B_273 R2B_272 VSS rhigh w=3u l=8u
XR2B_17 R2B_272 R2B_271 VSS rhigh w=3u l=8u
XR2B_18 R2B_271 R2B_270 VSS rhigh w=3u l=8u
XR2B_19 R2B_270 R2B_269 VSS rhigh w=3u l=8u
XR2B_20 R2B_269 R2B_268 VSS rhigh w=3u l=8u
XR2B_21 R2B_268 R2B_267 VSS rhigh w=3u l=8u
XR2B_22 R2B_267 R2B_266 VSS rhigh w=3u l=8u
XR2B_23 R2B_266 R2B_265 VSS rhigh w=3u l=8u
XR2B_24 R2B_265 R2B_264 VSS rhigh w=3u l=8u
XR2B_25 R2B_264 R2B_263 VSS rhigh w=3u l=8u
XR2B_26 R2B_263 R2B_262 VSS rhigh w=3u l=8u
XR2B_27 R2B_262 R2B_261 VSS rhigh w=3u l=8u
XR2B_28 R2B_261 R2B_260 VSS rhigh w=3u l=8u
XR2B_29 R2B_260 R2B_259 VSS rhigh w=3u l=8u
XR2B_30 R2B_259 R2B_258 VSS rhigh w=3u l=8u
XR2B_31 R2B_258 R2B_257 VSS rhigh w=3u l=8u
XR2B_32 R2B_257 R2B_256 VSS rhigh w=3u l=8u
XR2B_33 R2B_256 R2B_255 VSS rhigh w=3u l=8u
XR2B_34 R2B_255 R2B_254 VSS rhigh w=3u l=8u
XR2B_35 R2B_254 R2B_253 VSS rhigh w=3u l=8u
XR2B_36 R2B_253 R2B_252 VSS rhigh w=3u l=8u
XR2B_37 R2B_252 R2B_251 VSS rhigh w=3u l=8u
XR2B_38 R2B_251 R2B_250 VSS rhigh w=3u l=8u
XR2B_39 R2B_250 R2B_249 VSS rhigh w=3u l=8u
XR2B_40 R2B_249 R2B_248 VSS rhigh w=3u l=8u
XR2B_41 R2B_248 R2B_247 VSS rhigh w=3u l=8u
XR2B_42 R2B_247 R2B_246 VSS rhigh w=3u l=8u
XR2B_43 R2B_246 R2B_245 VSS rhigh w=3u l=8u
XR2B_44 R2B_245 R2B_244 VSS rhigh w=3u l=8u
XR2B_45 R2B_244 R2B_243 VSS rhigh w=3u l=8u
XR2B_46 R2B_243 R2B_242 VSS rhigh w=3u l=8u
XR2B_47 R2B_242 R2B_241 VSS rhigh w=3u l=8u
XR2B_48 R2B_241 R2B_240 VSS rhigh w=3u l=8u
XR2B_49 R2B_240 R2B_239 VSS rhigh w=3u l=8u
XR2B_50 R2B_239 R2B_238 VSS rhigh w=3u l=8u
XR2B_51 R2B_238 R2B_237 VSS rhigh w=3u l=8u
XR2B_52 R2B_237 R2B_236 VSS rhigh w=3u l=8u
XR2B_53 R2B_236 R2B_235 VSS rhigh w=3u l=8u
XR2B_54 R2B_235 R2B_234 VSS rhigh w=3u l=8u
XR2B_55 R2B_234 R2B_233 VSS rhigh w=3u l=8u
XR2B_56 R2B_233 R2B_232 VSS rhigh w=3u l=8u
XR2B_57 R2B_232 R2B_231 VSS rhigh w=3u l=8u
XR2B_58 R2B_231 R2B_230 VSS rhigh w=3u l=8u
XR2B_59 R2B_230 R2B_229 VSS rhigh w=3u l=8u
XR2B_60 R2B_229 R2B_228 VSS rhigh w=3u l=8u
XR2B_61 R2B_228 R2B_227 VSS rhigh w=3u l=8u
XR2B_62 R2B_227 R2B_226 VSS rhigh w=3u l=8u
XR2B_63 R2B_226 R2B_225 VSS rhigh w=3u l=8u
XR2B_64 R2B_225 R2B_224 VSS rhigh w=3u l=8u
XR2B_65 R2B_224 R2B_223 VSS rhigh w=3u l=8u
XR2B_66 R2B_223 R2B_222 VSS rhigh w=3u l=8u
XR2B_67 R2B_222 R2B_221 VSS rhigh w=3u l=8u
XR2B_68 R2B_221 R2B_220 VSS rhigh w=3u l=8u
XR2B_69 R2B_220 R2B_219 VSS rhigh w=3u l=8u
XR2B_70 R2B_219 R2B_218 VSS rhigh w=3u l=8u
XR2B_71 R2B_218 R2B_217 VSS rhigh w=3u l=8u
XR2B_72 R2B_217 R2B_216 VSS rhigh w=3u l=8u
XR2B_73 R2B_216 R2B_215 VSS rhigh w=3u l=8u
XR2B_74 R2B_215 R2B_214 VSS rhigh w=3u l=8u
XR2B_75 R2B_214 R2B_213 VSS rhigh w=3u l=8u
XR2B_76 R2B_213 R2B_212 VSS rhigh w=3u l=8u
XR2B_77 R2B_212 R2B_211 VSS rhigh w=3u l=8u
XR2B_78 R2B_211 R2B_210 VSS rhigh w=3u l=8u
XR2B_79 R2B_210 R2B_209 VSS rhigh w=3u l=8u
XR2B_80 R2B_209 R2B_208 VSS rhigh w=3u l=8u
XR2B_81 R2B_208 R2B_207 VSS rhigh w=3u l=8u
XR2B_82 R2B_207 R2B_206 VSS rhigh w=3u l=8u
XR2B_83 R2B_206 R2B_205 VSS rhigh w=3u l=8u
XR2B_84 R2B_205 R2B_204 VSS rhigh w=3u l=8u
XR2B_85 R2B_204 R2B_203 VSS rhigh w=3u l=8u
XR2B_86 R2B_203 R2B_202 VSS rhigh w=3u l=8u
XR2B_87 R2B_202 R2B_201 VSS rhigh w=3u l=8u
XR2B_88 R2B_201 R2B_200 VSS rhigh w=3u l=8u
XR2B_89 R2B_200 R2B_199 VSS rhigh w=3u l=8u
XR2B_90 R2B_199 R2B_198 VSS rhigh w=3u l=8u
XR2B_91 R2B_198 R2B_197 VSS rhigh w=3u l=8u
XR2B_92 R2B_197 R2B_196 VSS rhigh w=3u l=8u
XR2B_93 R2B_196 R2B_195 VSS rhigh w=3u l=8u
XR2B_94 R2B_195 R2B_194 VSS rhigh w=3u l=8u
XR2B_95 R2B_194 R2B_193 VSS rhigh w=3u l=8u
XR2B_96 R2B_193 R2B_192 VSS rhigh w=3u l=8u
XR2B_97 R2B_192 R2B_191 VSS rhigh w=3u l=8u
XR2B_98 R2B_191 R2B_190 VSS rhigh w=3u l=8u
XR2B_99 R2B_190 R2B_189 VSS rhigh w=3u l=8u
XR2B_100 R2B_189 R2B_188 VSS rhigh w=3u l=8u
XR2B_101 R2B_188 R2B_187 VSS rhigh w=3u l=8u
XR2B_102 R2B_187 R2B_186 VSS rhigh w=3u l=8u
XR2B_103 R2B_186 R2B_185 VSS rhigh w=3u l=8u
XR2B_104 R2B_185 R2B_184 VSS rhigh w=3u l=8u
XR2B_105 R2B_184 R2B_183 VSS rhigh w=3u l=8u
XR2B_106 R2B_183 R2B_182 VSS rhigh w=3u l=8u
XR2B_107 R2B_182 R2B_181 VSS rhigh w=3u l=8u
XR2B_108 R2B_181 R2B_180 VSS rhigh w=3u l=8u
XR2B_109 R2B_180 R2B_179 VSS rhigh w=3u l=8u
XR2B_110 R2B_179 R2B_178 VSS rhigh w=3u l=8u
XR2B_111 R2B_178 R2B_177 VSS rhigh w=3u l=8u
XR2B_112 R2B_177 R2B_176 VSS rhigh w=3u l=8u
XR2B_113 R2B_176 R2B_175 VSS rhigh w=3u l=8u
XR2B_114 R2B_175 R2B_174 VSS rhigh w=3u l=8u
XR2B_115 R2B_174 R2B_173 VSS rhigh w=3u l=8u
XR2B_116 R2B_173 R2B_172 VSS rhigh w=3u l=8u
XR2B_117 R2B_172 R2B_171 VSS rhigh w=3u l=8u
XR2B_118 R2B_171 R2B_170 VSS rhigh w=3u l=8u
XR2B_119 R2B_170 R2B_169 VSS rhigh w=3u l=8u
XR2B_120 R2B_169 R2B_168 VSS rhigh w=3u l=8u
XR2B_121 R2B_168 R2B_167 VSS rhigh w=3u l=8u
XR2B_122 R2B_167 R2B_166 VSS rhigh w=3u l=8u
XR2B_123 R2B_166 R2B_165 VSS rhigh w=3u l=8u
XR2B_124 R2B_165 R2B_164 VSS rhigh w=3u l=8u
XR2B_125 R2B_164 R2B_163 VSS rhigh w=3u l=8u
XR2B_126 R2B_163 R2B_162 VSS rhigh w=3u l=8u
XR2B_127 R2B_162 R2B_161 VSS rhigh w=3u l=8u
XR2B_128 R2B_161 R2B_160 VSS rhigh w=3u l=8u
XR2B_129 R2B_160 R2B_159 VSS rhigh w=3u l=8u
XR2B_130 R2B_159 R2B_158 VSS rhigh w=3u l=8u
XR2B_131 R2B_158 R2B_157 VSS rhigh w=3u l=8u
XR2B_132 R2B_157 R2B_156 VSS rhigh w=3u l=8u
XR2B_133 R2B_156 R2B_155 VSS rhigh w=3u l=8u
XR2B_134 R2B_155 R2B_154 VSS rhigh w=3u l=8u
XR2B_135 R2B_154 R2B_153 VSS rhigh w=3u l=8u
XR2B_136 R2B_153 R2B_152 VSS rhigh w=3u l=8u
XR2B_137 R2B_152 R2B_151 VSS rhigh w=3u l=8u
XR2B_138 R2B_151 R2B_150 VSS rhigh w=3u l=8u
XR2B_139 R2B_150 R2B_149 VSS rhigh w=3u l=8u
XR2B_140 R2B_149 R2B_148 VSS rhigh w=3u l=8u
XR2B_141 R2B_148 R2B_147 VSS rhigh w=3u l=8u
XR2B_142 R2B_147 R2B_146 VSS rhigh w=3u l=8u
XR2B_143 R2B_146 R2B_145 VSS rhigh w=3u l=8u
XR2B_144 R2B_145 R2B_144 VSS rhigh w=3u l=8u
XR2B_145 R2B_144 R2B_143 VSS rhigh w=3u l=8u
XR2B_146 R2B_143 R2B_142 VSS rhigh w=3u l=8u
XR2B_147 R2B_142 R2B_141 VSS rhigh w=3u l=8u
XR2B_148 R2B_141 R2B_140 VSS rhigh w=3u l=8u
XR2B_149 R2B_140 R2B_139 VSS rhigh w=3u l=8u
XR2B_150 R2B_139 R2B_138 VSS rhigh w=3u l=8u
XR2B_151 R2B_138 R2B_137 VSS rhigh w=3u l=8u
XR2B_152 R2B_137 R2B_136 VSS rhigh w=3u l=8u
XR2B_153 R2B_136 R2B_135 VSS rhigh w=3u l=8u
XR2B_154 R2B_135 R2B_134 VSS rhigh w=3u l=8u
XR2B_155 R2B_134 R2B_133 VSS rhigh w=3u l=8u
XR2B_156 R2B_133 R2B_132 VSS rhigh w=3u l=8u
XR2B_157 R2B_132 R2B_131 VSS rhigh w=3u l=8u
XR2B_158 R2B_131 R2B_130 VSS rhigh w=3u l=8u
XR2B_159 R2B_130 R2B_129 VSS rhigh w=3u l=8u
XR2B_160 R2B_129 R2B_128 VSS rhigh w=3u l=8u
XR2B_161 R2B_128 R2B_127 VSS rhigh w=3u l=8u
XR2B_162 R2B_127 R2B_126 VSS rhigh w=3u l=8u
XR2B_163 R2B_126 R2B_125 VSS rhigh w=3u l=8u
XR2B_164 R2B_125 R2B_124 VSS rhigh w=3u l=8u
XR2B_165 R2B_124 R2B_123 VSS rhigh w=3u l=8u
XR2B_166 R2B_123 R2B_122 VSS rhigh w=3u l=8u
XR2B_167 R2B_122 R2B_121 VSS rhigh w=3u l=8u
XR2B_168 R2B_121 R2B_120 VSS rhigh w=3u l=8u
XR2B_169 R2B_120 R2B_119 VSS rhigh w=3u l=8u
XR2B_170 R2B_119 R2B_118 VSS rhigh w=3u l=8u
XR2B_171 R2B_118 R2B_117 VSS rhigh w=3u l=8u
XR2B_172 R2B_117 R2B_116 VSS rhigh w=3u l=8u
XR2B_173 R2B_116 R2B_115 VSS rhigh w=3u l=8u
XR2B_174 R2B_115 R2B_114 VSS rhigh w=3u l=8u
XR2B_175 R2B_114 R2B_113 VSS rhigh w=3u l=8u
XR2B_176 R2B_113 R2B_112 VSS rhigh w=3u l=8u
XR2B_177 R2B_112 R2B_111 VSS rhigh w=3u l=8u
XR2B_178 R2B_111 R2B_110 VSS rhigh w=3u l=8u
XR2B_179 R2B_110 R2B_109 VSS rhigh w=3u l=8u
XR2B_180 R2B_109 R2B_108 VSS rhigh w=3u l=8u
XR2B_181 R2B_108 R2B_107 VSS rhigh w=3u l=8u
XR2B_182 R2B_107 R2B_106 VSS rhigh w=3u l=8u
XR2B_183 R2B_106 R2B_105 VSS rhigh w=3u l=8u
XR2B_184 R2B_105 R2B_104 VSS rhigh w=3u l=8u
XR2B_185 R2B_104 R2B_103 VSS rhigh w=3u l=8u
XR2B_186 R2B_103 R2B_102 VSS rhigh w=3u l=8u
XR2B_187 R2B_102 R2B_101 VSS rhigh w=3u l=8u
XR2B_188 R2B_101 R2B_100 VSS rhigh w=3u l=8u
XR2B_189 R2B_100 R2B_99 VSS rhigh w=3u l=8u
XR2B_190 R2B_99 R2B_98 VSS rhigh w=3u l=8u
XR2B_191 R2B_98 R2B_97 VSS rhigh w=3u l=8u
XR2B_192 R2B_97 R2B_96 VSS rhigh w=3u l=8u
XR2B_193 R2B_96 R2B_95 VSS rhigh w=3u l=8u
XR2B_194 R2B_95 R2B_94 VSS rhigh w=3u l=8u
XR2B_195 R2B_94 R2B_93 VSS rhigh w=3u l=8u
XR2B_196 R2B_93 R2B_92 VSS rhigh w=3u l=8u
XR2B_197 R2B_92 R2B_91 VSS rhigh w=3u l=8u
XR2B_198 R2B_91 R2B_90 VSS rhigh w=3u l=8u
XR2B_199 R2B_90 R2B_89 VSS rhigh w=3u l=8u
XR2B_200 R2B_89 R2B_88 VSS rhigh w=3u l=8u
XR2B_201 R2B_88 R2B_87 VSS rhigh w=3u l=8u
XR2B_202 R2B_87 R2B_86 VSS rhigh w=3u l=8u
XR2B_203 R2B_86 R2B_85 VSS rhigh w=3u l=8u
XR2B_204 R2B_85 R2B_84 VSS rhigh w=3u l=8u
XR2B_205 R2B_84 R2B_83 VSS rhigh w=3u l=8u
XR2B_206 R2B_83 R2B_82 VSS rhigh w=3u l=8u
XR2B_207 R2B_82 R2B_81 VSS rhigh w=3u l=8u
XR2B_208 R2B_81 R2B_80 VSS rhigh w=3u l=8u
XR2B_209 R2B_80 R2B_79 VSS rhigh w=3u l=8u
XR2B_210 R2B_79 R2B_78 VSS rhigh w=3u l=8u
XR2B_211 R2B_78 R2B_77 VSS rhigh w=3u l=8u
XR2B_212 R2B_77 R2B_76 VSS rhigh w=3u l=8u
XR2B_213 R2B_76 R2B_75 VSS rhigh w=3u l=8u
XR2B_214 R2B_75 R2B_74 VSS rhigh w=3u l=8u
XR2B_215 R2B_74 R2B_73 VSS rhigh w=3u l=8u
XR2B_216 R2B_73 R2B_72 VSS rhigh w=3u l=8u
XR2B_217 R2B_72 R2B_71 VSS rhigh w=3u l=8u
XR2B_218 R2B_71 R2B_70 VSS rhigh w=3u l=8u
XR2B_219 R2B_70 R2B_69 VSS rhigh w=3u l=8u
XR2B_220 R2B_69 R2B_68 VSS rhigh w=3u l=8u
XR2B_221 R2B_68 R2B_67 VSS rhigh w=3u l=8u
XR2B_222 R2B_67 R2B_66 VSS rhigh w=3u l=8u
XR2B_223 R2B_66 R2B_65 VSS rhigh w=3u l=8u
XR2B_224 R2B_65 R2B_64 VSS rhigh w=3u l=8u
XR2B_225 R2B_64 R2B_63 VSS rhigh w=3u l=8u
XR2B_226 R2B_63 R2B_62 VSS rhigh w=3u l=8u
XR2B_227 R2B_62 R2B_61 VSS rhigh w=3u l=8u
XR2B_228 R2B_61 R2B_60 VSS rhigh w=3u l=8u
XR2B_229 R2B_60 R2B_59 VSS rhigh w=3u l=8u
XR2B_230 R2B_59 R2B_58 VSS rhigh w=3u l=8u
XR2B_231 R2B_58 R2B_57 VSS rhigh w=3u l=8u
XR2B_232 R2B_57 R2B_56 VSS rhigh w=3u l=8u
XR2B_233 R2B_56 R2B_55 VSS rhigh w=3u l=8u
XR2B_234 R2B_55 R2B_54 VSS rhigh w=3u l=8u
XR2B_235 R2B_54 R2B_53 VSS rhigh w=3u l=8u
XR2B_236 R2B_53 R2B_52 VSS rhigh w=3u l=8u
XR2B_237 R2B_52 R2B_51 VSS rhigh w=3u l=8u
XR2B_238 R2B_51 R2B_50 VSS rhigh w=3u l=8u
XR2B_239 R2B_50 R2B_49 VSS rhigh w=3u l=8u
XR2B_240 R2B_49 R2B_48 VSS rhigh w=3u l=8u
XR2B_241 R2B_48 R2B_47 VSS rhigh w=3u l=8u
XR2B_242 R2B_47 R2B_46 VSS rhigh w=3u l=8u
XR2B_243 R2B_46 R2B_45 VSS rhigh w=3u l=8u
XR2B_244 R2B_45 R2B_44 VSS rhigh w=3u l=8u
XR2B_245 R2B_44 R2B_43 VSS rhigh w=3u l=8u
XR2B_246 R2B_43 R2B_42 VSS rhigh w=3u l=8u
XR2B_247 R2B_42 R2B_41 VSS rhigh w=3u l=8u
XR2B_248 R2B_41 R2B_40 VSS rhigh w=3u l=8u
XR2B_249 R2B_40 R2B_39 VSS rhigh w=3u l=8u
XR2B_250 R2B_39 R2B_38 VSS rhigh w=3u l=8u
XR2B_251 R2B_38 R2B_37 VSS rhigh w=3u l=8u
XR2B_252 R2B_37 R2B_36 VSS rhigh w=3u l=8u
XR2B_253 R2B_36 R2B_35 VSS rhigh w=3u l=8u
XR2B_254 R2B_35 R2B_34 VSS rhigh w=3u l=8u
XR2B_255 R2B_34 R2B_33 VSS rhigh w=3u l=8u
XR2B_256 R2B_33 R2B_32 VSS rhigh w=3u l=8u
XR2B_257 R2B_32 R2B_31 VSS rhigh w=3u l=8u
XR2B_258 R2B_31 R2B_30 VSS rhigh w=3u l=8u
XR2B_259 R2B_30 R2B_29 VSS rhigh w=3u l=8u
XR2B_260 R2B_29 R2B_28 VSS rhigh w=3u l=8u
XR2B_261 R2B_28 R2B_27 VSS rhigh w=3u l=8u
XR2B_262 R2B_27 R2B_26 VSS rhigh w=3u l=8u
XR2B_263 R2B_26 R2B_25 VSS rhigh w=3u l=8u
XR2B_264 R2B_25 R2B_24 VSS rhigh w=3u l=8u
XR2B_265 R2B_24 R2B_23 VSS rhigh w=3u l=8u
XR2B_266 R2B_23 R2B_22 VSS rhigh w=3u l=8u
XR2B_267 R2B_22 R2B_21 VSS rhigh w=3u l=8u
XR2B_268 R2B_21 R2B_20 VSS rhigh w=3u l=8u
XR2B_269 R2B_20 R2B_19 VSS rhigh w=3u l=8u
XR2B_270 R2B_19 R2B_18 VSS rhigh w=3u l=8u
XR2B_271 R2B_18 R2B_17 VSS rhigh w=3u l=8u
XR2B_272 R2B_17 R2B_16 VSS rhigh w=3u l=8u
XR2B_273 R2B_16 R2B_15 VSS rhigh w=3u l=8u
XR2B_274 R2B_15 R2B_14 VSS rhigh w=3u l=8u
XR2B_275 R2B_14 R2B_13 VSS rhigh w=3u l=8u
XR2B_276 R2B_13 R2B_12 VSS rhigh w=3u l=8u
XR2B_277 R2B_12 R2B_11 VSS rhigh w=3u l=8u
XR2B_278 R2B_11 R2B_10 VSS rhigh w=3u l=8u
XR2B_279 R2B_10 R2B_9 VSS rhigh w=3u l=8u
XR2B_280 R2B_9 R2B_8 VSS rhigh w=3u l=8u
XR2B_281 R2B_8 R2B_7 VSS rhigh w=3u l=8u
XR2B_282 R2B_7 R2B_6 VSS rhigh w=3u l=8u
XR2B_283 R2B_6 R2B_5 VSS rhigh w=3u l=8u
XR2B_284 R2B_5 R2B_4 VSS rhigh w=3u l=8u
XR2B_285 R2B_4 R2B_3 VSS rhigh w=3u l=8u
XR2B_286 R2B_3 R2B_2 VSS rhigh w=3u l=8u
XR2B_287 R2B_2 R2B_1 VSS rhigh w=3u l=8u
XR2B_288 R2B_1 VSS VSS rhigh w=3u l=8u
XR2A_1 A R2A_95 VSS rhigh w=3u l=8u
XR2A_2 R2A_95 R2A_94 VSS rhigh w=3u l=8u
XR2A_3 R2A_94 R2A_93 VSS rhigh w=3u l=8u
XR2A_4 R2A_93 R2A_92 VSS rhigh w=3u l=8u
XR2A_5 R2A_92 R2A_91 VSS rhigh w=3u l=8u
XR2A_6 R2A_91 R2A_90 VSS rhigh w=3u l=8u
XR2A_7 R2A_90 R2A_89 VSS rhigh w=3u l=8u
XR2A_8 R2A_89 R2A_88 VSS rhigh w=3u l=8u
XR2A_9 R2A_88 R2A_87 VSS rhigh w=3u l=8u
XR2A_10 R2A_87 R2A_86 VSS rhigh w=3u l=8u
XR2A_11 R2A_86 R2A_85 VSS rhigh w=3u l=8u
XR2A_12 R2A_85 R2A_84 VSS rhigh w=3u l=8u
XR2A_13 R2A_84 R2A_83 VSS rhigh w=3u l=8u
XR2A_14 R2A_83 R2A_82 VSS rhigh w=3u l=8u
XR2A_15 R2A_82 R2A_81 VSS rhigh w=3u l=8u
XR2A_16 R2A_81 R2A_80 VSS rhigh w=3u l=8u
XR2A_17 R2A_80 R2A_79 VSS rhigh w=3u l=8u
XR2A_18 R2A_79 R2A_78 VSS rhigh w=3u l=8u
XR2A_19 R2A_78 R2A_77 VSS rhigh w=3u l=8u
XR2A_20 R2A_77 R2A_76 VSS rhigh w=3u l=8u
XR2A_21 R2A_76 R2A_75 VSS rhigh w=3u l=8u
XR2A_22 R2A_75 R2A_74 VSS rhigh w=3u l=8u
XR2A_23 R2A_74 R2A_73 VSS rhigh w=3u l=8u
XR2A_24 R2A_73 R2A_72 VSS rhigh w=3u l=8u
XR2A_25 R2A_72 R2A_71 VSS rhigh w=3u l=8u
XR2A_26 R2A_71 R2A_70 VSS rhigh w=3u l=8u
XR2A_27 R2A_70 R2A_69 VSS rhigh w=3u l=8u
XR2A_28 R2A_69 R2A_68 VSS rhigh w=3u l=8u
XR2A_29 R2A_68 R2A_67 VSS rhigh w=3u l=8u
XR2A_30 R2A_67 R2A_66 VSS rhigh w=3u l=8u
XR2A_31 R2A_66 R2A_65 VSS rhigh w=3u l=8u
XR2A_32 R2A_65 R2A_64 VSS rhigh w=3u l=8u
XR2A_33 R2A_64 R2A_63 VSS rhigh w=3u l=8u
XR2A_34 R2A_63 R2A_62 VSS rhigh w=3u l=8u
XR2A_35 R2A_62 R2A_61 VSS rhigh w=3u l=8u
XR2A_36 R2A_61 R2A_60 VSS rhigh w=3u l=8u
XR2A_37 R2A_60 R2A_59 VSS rhigh w=3u l=8u
XR2A_38 R2A_59 R2A_58 VSS rhigh w=3u l=8u
XR2A_39 R2A_58 R2A_57 VSS rhigh w=3u l=8u
XR2A_40 R2A_57 R2A_56 VSS rhigh w=3u l=8u
XR2A_41 R2A_56 R2A_55 VSS rhigh w=3u l=8u
XR2A_42 R2A_55 R2A_54 VSS rhigh w=3u l=8u
XR2A_43 R2A_54 R2A_53 VSS rhigh w=3u l=8u
XR2A_44 R2A_53 R2A_52 VSS rhigh w=3u l=8u
XR2A_45 R2A_52 R2A_51 VSS rhigh w=3u l=8u
XR2A_46 R2A_51 R2A_50 VSS rhigh w=3u l=8u
XR2A_47 R2A_50 R2A_49 VSS rhigh w=3u l=8u
XR2A_48 R2A_49 R2A_48 VSS rhigh w=3u l=8u
XR2A_49 R2A_48 R2A_47 VSS rhigh w=3u l=8u
XR2A_50 R2A_47 R2A_46 VSS rhigh w=3u l=8u
XR2A_51 R2A_46 R2A_45 VSS rhigh w=3u l=8u
XR2A_52 R2A_45 R2A_44 VSS rhigh w=3u l=8u
XR2A_53 R2A_44 R2A_43 VSS rhigh w=3u l=8u
XR2A_54 R2A_43 R2A_42 VSS rhigh w=3u l=8u
XR2A_55 R2A_42 R2A_41 VSS rhigh w=3u l=8u
XR2A_56 R2A_41 R2A_40 VSS rhigh w=3u l=8u
XR2A_57 R2A_40 R2A_39 VSS rhigh w=3u l=8u
XR2A_58 R2A_39 R2A_38 VSS rhigh w=3u l=8u
XR2A_59 R2A_38 R2A_37 VSS rhigh w=3u l=8u
XR2A_60 R2A_37 R2A_36 VSS rhigh w=3u l=8u
XR2A_61 R2A_36 R2A_35 VSS rhigh w=3u l=8u
XR2A_62 R2A_35 R2A_34 VSS rhigh w=3u l=8u
XR2A_63 R2A_34 R2A_33 VSS rhigh w=3u l=8u
XR2A_64 R2A_33 R2A_32 VSS rhigh w=3u l=8u
XR2A_65 R2A_32 R2A_31 VSS rhigh w=3u l=8u
XR2A_66 R2A_31 R2A_30 VSS rhigh w=3u l=8u
XR2A_67 R2A_30 R2A_29 VSS rhigh w=3u l=8u
XR2A_68 R2A_29 R2A_28 VSS rhigh w=3u l=8u
XR2A_69 R2A_28 R2A_27 VSS rhigh w=3u l=8u
XR2A_70 R2A_27 R2A_26 VSS rhigh w=3u l=8u
XR2A_71 R2A_26 R2A_25 VSS rhigh w=3u l=8u
XR2A_72 R2A_25 R2A_24 VSS rhigh w=3u l=8u
XR2A_73 R2A_24 R2A_23 VSS rhigh w=3u l=8u
XR2A_74 R2A_23 R2A_22 VSS rhigh w=3u l=8u
XR2A_75 R2A_22 R2A_21 VSS rhigh w=3u l=8u
XR2A_76 R2A_21 R2A_20 VSS rhigh w=3u l=8u
XR2A_77 R2A_20 R2A_19 VSS rhigh w=3u l=8u
XR2A_78 R2A_19 R2A_18 VSS rhigh w=3u l=8u
XR2A_79 R2A_18 R2A_17 VSS rhigh w=3u l=8u
XR2A_80 R2A_17 R2A_16 VSS rhigh w=3u l=8u
XR2A_81 R2A_16 R2A_15 VSS rhigh w=3u l=8u
XR2A_82 R2A_15 R2A_14 VSS rhigh w=3u l=8u
XR2A_83 R2A_14 R2A_13 VSS rhigh w=3u l=8u
XR2A_84 R2A_13 R2A_12 VSS rhigh w=3u l=8u
XR2A_85 R2A_12 R2A_11 VSS rhigh w=3u l=8u
XR2A_86 R2A_11 R2A_10 VSS rhigh w=3u l=8u
XR2A_87 R2A_10 R2A_9 VSS rhigh w=3u l=8u
XR2A_88 R2A_9 R2A_8 VSS rhigh w=3u l=8u
XR2A_89 R2A_8 R2A_7 VSS rhigh w=3u l=8u
XR2A_90 R2A_7 R2A_6 VSS rhigh w=3u l=8u
XR2A_91 R2A_6 R2A_5 VSS rhigh w=3u l=8u
XR2A_92 R2A_5 R2A_4 VSS rhigh w=3u l=8u
XR2A_93 R2A_4 R2A_3 VSS rhigh w=3u l=8u
XR2A_94 R2A_3 R2A_2 VSS rhigh w=3u l=8u
XR2A_95 R2A_2 R2A_1 VSS rhigh w=3u l=8u
XR2A_96 R2A_1 VSS VSS rhigh w=3u l=8u
XR2F_1 F R2F_143 VSS rhigh w=3u l=8u
XR2F_2 R2F_143 R2F_142 VSS rhigh w=3u l=8u
XR2F_3 R2F_142 R2F_141 VSS rhigh w=3u l=8u
XR2F_4 R2F_141 R2F_140 VSS rhigh w=3u l=8u
XR2F_5 R2F_140 R2F_139 VSS rhigh w=3u l=8u
XR2F_6 R2F_139 R2F_138 VSS rhigh w=3u l=8u
XR2F_7 R2F_138 R2F_137 VSS rhigh w=3u l=8u
XR2F_8 R2F_137 R2F_136 VSS rhigh w=3u l=8u
XR2F_9 R2F_136 R2F_135 VSS rhigh w=3u l=8u
XR2F_10 R2F_135 R2F_134 VSS rhigh w=3u l=8u
XR2F_11 R2F_134 R2F_133 VSS rhigh w=3u l=8u
XR2F_12 R2F_133 R2F_132 VSS rhigh w=3u l=8u
XR2F_13 R2F_132 R2F_131 VSS rhigh w=3u l=8u
XR2F_14 R2F_131 R2F_130 VSS rhigh w=3u l=8u
XR2F_15 R2F_130 R2F_129 VSS rhigh w=3u l=8u
XR2F_16 R2F_129 R2F_128 VSS rhigh w=3u l=8u
XR2F_17 R2F_128 R2F_127 VSS rhigh w=3u l=8u
XR2F_18 R2F_127 R2F_126 VSS rhigh w=3u l=8u
XR2F_19 R2F_126 R2F_125 VSS rhigh w=3u l=8u
XR2F_20 R2F_125 R2F_124 VSS rhigh w=3u l=8u
XR2F_21 R2F_124 R2F_123 VSS rhigh w=3u l=8u
XR2F_22 R2F_123 R2F_122 VSS rhigh w=3u l=8u
XR2F_23 R2F_122 R2F_121 VSS rhigh w=3u l=8u
XR2F_24 R2F_121 R2F_120 VSS rhigh w=3u l=8u
XR2F_25 R2F_120 R2F_119 VSS rhigh w=3u l=8u
XR2F_26 R2F_119 R2F_118 VSS rhigh w=3u l=8u
XR2F_27 R2F_118 R2F_117 VSS rhigh w=3u l=8u
XR2F_28 R2F_117 R2F_116 VSS rhigh w=3u l=8u
XR2F_29 R2F_116 R2F_115 VSS rhigh w=3u l=8u
XR2F_30 R2F_115 R2F_114 VSS rhigh w=3u l=8u
XR2F_31 R2F_114 R2F_113 VSS rhigh w=3u l=8u
XR2F_32 R2F_113 R2F_112 VSS rhigh w=3u l=8u
XR2F_33 R2F_112 R2F_111 VSS rhigh w=3u l=8u
XR2F_34 R2F_111 R2F_110 VSS rhigh w=3u l=8u
XR2F_35 R2F_110 R2F_109 VSS rhigh w=3u l=8u
XR2F_36 R2F_109 R2F_108 VSS rhigh w=3u l=8u
XR2F_37 R2F_108 R2F_107 VSS rhigh w=3u l=8u
XR2F_38 R2F_107 R2F_106 VSS rhigh w=3u l=8u
XR2F_39 R2F_106 R2F_105 VSS rhigh w=3u l=8u
XR2F_40 R2F_105 R2F_104 VSS rhigh w=3u l=8u
XR2F_41 R2F_104 R2F_103 VSS rhigh w=3u l=8u
XR2F_42 R2F_103 R2F_102 VSS rhigh w=3u l=8u
XR2F_43 R2F_102 R2F_101 VSS rhigh w=3u l=8u
XR2F_44 R2F_101 R2F_100 VSS rhigh w=3u l=8u
XR2F_45 R2F_100 R2F_99 VSS rhigh w=3u l=8u
XR2F_46 R2F_99 R2F_98 VSS rhigh w=3u l=8u
XR2F_47 R2F_98 R2F_97 VSS rhigh w=3u l=8u
XR2F_48 R2F_97 R2F_96 VSS rhigh w=3u l=8u
XR2F_49 R2F_96 R2F_95 VSS rhigh w=3u l=8u
XR2F_50 R2F_95 R2F_94 VSS rhigh w=3u l=8u
XR2F_51 R2F_94 R2F_93 VSS rhigh w=3u l=8u
XR2F_52 R2F_93 R2F_92 VSS rhigh w=3u l=8u
XR2F_53 R2F_92 R2F_91 VSS rhigh w=3u l=8u
XR2F_54 R2F_91 R2F_90 VSS rhigh w=3u l=8u
XR2F_55 R2F_90 R2F_89 VSS rhigh w=3u l=8u
XR2F_56 R2F_89 R2F_88 VSS rhigh w=3u l=8u
XR2F_57 R2F_88 R2F_87 VSS rhigh w=3u l=8u
XR2F_58 R2F_87 R2F_86 VSS rhigh w=3u l=8u
XR2F_59 R2F_86 R2F_85 VSS rhigh w=3u l=8u
XR2F_60 R2F_85 R2F_84 VSS rhigh w=3u l=8u
XR2F_61 R2F_84 R2F_83 VSS rhigh w=3u l=8u
XR2F_62 R2F_83 R2F_82 VSS rhigh w=3u l=8u
XR2F_63 R2F_82 R2F_81 VSS rhigh w=3u l=8u
XR2F_64 R2F_81 R2F_80 VSS rhigh w=3u l=8u
XR2F_65 R2F_80 R2F_79 VSS rhigh w=3u l=8u
XR2F_66 R2F_79 R2F_78 VSS rhigh w=3u l=8u
XR2F_67 R2F_78 R2F_77 VSS rhigh w=3u l=8u
XR2F_68 R2F_77 R2F_76 VSS rhigh w=3u l=8u
XR2F_69 R2F_76 R2F_75 VSS rhigh w=3u l=8u
XR2F_70 R2F_75 R2F_74 VSS rhigh w=3u l=8u
XR2F_71 R2F_74 R2F_73 VSS rhigh w=3u l=8u
XR2F_72 R2F_73 R2F_72 VSS rhigh w=3u l=8u
XR2F_73 R2F_72 R2F_71 VSS rhigh w=3u l=8u
XR2F_74 R2F_71 R2F_70 VSS rhigh w=3u l=8u
XR2F_75 R2F_70 R2F_69 VSS rhigh w=3u l=8u
XR2F_76 R2F_69 R2F_68 VSS rhigh w=3u l=8u
XR2F_77 R2F_68 R2F_67 VSS rhigh w=3u l=8u
XR2F_78 R2F_67 R2F_66 VSS rhigh w=3u l=8u
XR2F_79 R2F_66 R2F_65 VSS rhigh w=3u l=8u
XR2F_80 R2F_65 R2F_64 VSS rhigh w=3u l=8u
XR2F_81 R2F_64 R2F_63 VSS rhigh w=3u l=8u
XR2F_82 R2F_63 R2F_62 VSS rhigh w=3u l=8u
XR2F_83 R2F_62 R2F_61 VSS rhigh w=3u l=8u
XR2F_84 R2F_61 R2F_60 VSS rhigh w=3u l=8u
XR2F_85 R2F_60 R2F_59 VSS rhigh w=3u l=8u
XR2F_86 R2F_59 R2F_58 VSS rhigh w=3u l=8u
XR2F_87 R2F_58 R2F_57 VSS rhigh w=3u l=8u
XR2F_88 R2F_57 R2F_56 VSS rhigh w=3u l=8u
XR2F_89 R2F_56 R2F_55 VSS rhigh w=3u l=8u
XR2F_90 R2F_55 R2F_54 VSS rhigh w=3u l=8u
XR2F_91 R2F_54 R2F_53 VSS rhigh w=3u l=8u
XR2F_92 R2F_53 R2F_52 VSS rhigh w=3u l=8u
XR2F_93 R2F_52 R2F_51 VSS rhigh w=3u l=8u
XR2F_94 R2F_51 R2F_50 VSS rhigh w=3u l=8u
XR2F_95 R2F_50 R2F_49 VSS rhigh w=3u l=8u
XR2F_96 R2F_49 R2F_48 VSS rhigh w=3u l=8u
XR2F_97 R2F_48 R2F_47 VSS rhigh w=3u l=8u
XR2F_98 R2F_47 R2F_46 VSS rhigh w=3u l=8u
XR2F_99 R2F_46 R2F_45 VSS rhigh w=3u l=8u
XR2F_100 R2F_45 R2F_44 VSS rhigh w=3u l=8u
XR2F_101 R2F_44 R2F_43 VSS rhigh w=3u l=8u
XR2F_102 R2F_43 R2F_42 VSS rhigh w=3u l=8u
XR2F_103 R2F_42 R2F_41 VSS rhigh w=3u l=8u
XR2F_104 R2F_41 R2F_40 VSS rhigh w=3u l=8u
XR2F_105 R2F_40 R2F_39 VSS rhigh w=3u l=8u
XR2F_106 R2F_39 R2F_38 VSS rhigh w=3u l=8u
XR2F_107 R2F_38 R2F_37 VSS rhigh w=3u l=8u
XR2F_108 R2F_37 R2F_36 VSS rhigh w=3u l=8u
XR2F_109 R2F_36 R2F_35 VSS rhigh w=3u l=8u
XR2F_110 R2F_35 R2F_34 VSS rhigh w=3u l=8u
XR2F_111 R2F_34 R2F_33 VSS rhigh w=3u l=8u
XR2F_112 R2F_33 R2F_32 VSS rhigh w=3u l=8u
XR2F_113 R2F_32 R2F_31 VSS rhigh w=3u l=8u
XR2F_114 R2F_31 R2F_30 VSS rhigh w=3u l=8u
XR2F_115 R2F_30 R2F_29 VSS rhigh w=3u l=8u
XR2F_116 R2F_29 R2F_28 VSS rhigh w=3u l=8u
XR2F_117 R2F_28 R2F_27 VSS rhigh w=3u l=8u
XR2F_118 R2F_27 R2F_26 VSS rhigh w=3u l=8u
XR2F_119 R2F_26 R2F_25 VSS rhigh w=3u l=8u
XR2F_120 R2F_25 R2F_24 VSS rhigh w=3u l=8u
XR2F_121 R2F_24 R2F_23 VSS rhigh w=3u l=8u
XR2F_122 R2F_23 R2F_22 VSS rhigh w=3u l=8u
XR2F_123 R2F_22 R2F_21 VSS rhigh w=3u l=8u
XR2F_124 R2F_21 R2F_20 VSS rhigh w=3u l=8u
XR2F_125 R2F_20 R2F_19 VSS rhigh w=3u l=8u
XR2F_126 R2F_19 R2F_18 VSS rhigh w=3u l=8u
XR2F_127 R2F_18 R2F_17 VSS rhigh w=3u l=8u
XR2F_128 R2F_17 R2F_16 VSS rhigh w=3u l=8u
XR2F_129 R2F_16 R2F_15 VSS rhigh w=3u l=8u
XR2F_130 R2F_15 R2F_14 VSS rhigh w=3u l=8u
XR2F_131 R2F_14 R2F_13 VSS rhigh w=3u l=8u
XR2F_132 R2F_13 R2F_12 VSS rhigh w=3u l=8u
XR2F_133 R2F_12 R2F_11 VSS rhigh w=3u l=8u
XR2F_134 R2F_11 R2F_10 VSS rhigh w=3u l=8u
XR2F_135 R2F_10 R2F_9 VSS rhigh w=3u l=8u
XR2F_136 R2F_9 R2F_8 VSS rhigh w=3u l=8u
XR2F_137 R2F_8 R2F_7 VSS rhigh w=3u l=8u
XR2F_138 R2F_7 R2F_6 VSS rhigh w=3u l=8u
XR2F_139 R2F_6 R2F_5 VSS rhigh w=3u l=8u
XR2F_140 R2F_5 R2F_4 VSS rhigh w=3u l=8u
XR2F_141 R2F_4 R2F_3 VSS rhigh w=3u l=8u
XR2F_142 R2F_3 R2F_2 VSS rhigh w=3u l=8u
XR2F_143 R2F_2 R2F_1 VSS rhigh w=3u l=8u
XR2F_144 R2F_1 VSS VSS rhigh w=3u l=8u
XR1_1 E R1_17 VSS rhigh w=3u l=8u
XR1_2 R1_17 R1_16 VSS rhigh w=3u l=8u
XR1_3 R1_16 R1_15 VSS rhigh w=3u l=8u
XR1_4 R1_15 R1_14 VSS rhigh w=3u l=8u
XR1_5 R1_14 R1_13 VSS rhigh w=3u l=8u
XR1_6 R1_13 R1_12 VSS rhigh w=3u l=8u
XR1_7 R1_12 R1_11 VSS rhigh w=3u l=8u
XR1_8 R1_11 R1_10 VSS rhigh w=3u l=8u
XR1_9 R1_10 R1_9 VSS rhigh w=3u l=8u
XR1_10 R1_9 R1_8 VSS rhigh w=3u l=8u
XR1_11 R1_8 R1_7 VSS rhigh w=3u l=8u
XR1_12 R1_7 R1_6 VSS rhigh w=3u l=8u
XR1_13 R1_6 R1_5 VSS rhigh w=3u l=8u
XR1_14 R1_5 R1_4 VSS rhigh w=3u l=8u
XR1_15 R1_4 R1_3 VSS rhigh w=3u l=8u
XR1_16 R1_3 R1_2 VSS rhigh w=3u l=8u
XR1_17 R1_2 R1_1 VSS rhigh w=3u l=8u
XR1_18 R1_1 VSS VSS rhigh w=3u l=8u
XR3_1 T0 T1 VSS rhigh w=3u l=8u
XR3_2 T1 T2 VSS rhigh w=3u l=8u
XR3_3 T2 T3 VSS rhigh w=3u l=8u
XR3_4 T3 T4 VSS rhigh w=3u l=8u
XR3_5 T4 T5 VSS rhigh w=3u l=8u
XR3_6 T5 T6 VSS rhigh w=3u l=8u
XR3_7 T6 T7 VSS rhigh w=3u l=8u
XR3_8 T7 T8 VSS rhigh w=3u l=8u
XR3_9 T8 T9 VSS rhigh w=3u l=8u
XR3_10 T9 T10 VSS rhigh w=3u l=8u
XR3_11 T10 T11 VSS rhigh w=3u l=8u
XR3_12 T11 T12 VSS rhigh w=3u l=8u
XR3_13 T12 T13 VSS rhigh w=3u l=8u
XR3_14 T13 T14 VSS rhigh w=3u l=8u
XR3_15 T14 T15 VSS rhigh w=3u l=8u
XR3_16 T15 R3_160 VSS rhigh w=3u l=8u
XR3_17 R3_160 R3_159 VSS rhigh w=3u l=8u
XR3_18 R3_159 R3_158 VSS rhigh w=3u l=8u
XR3_19 R3_158 R3_157 VSS rhigh w=3u l=8u
XR3_20 R3_157 R3_156 VSS rhigh w=3u l=8u
XR3_21 R3_156 R3_155 VSS rhigh w=3u l=8u
XR3_22 R3_155 R3_154 VSS rhigh w=3u l=8u
XR3_23 R3_154 R3_153 VSS rhigh w=3u l=8u
XR3_24 R3_153 R3_152 VSS rhigh w=3u l=8u
XR3_25 R3_152 R3_151 VSS rhigh w=3u l=8u
XR3_26 R3_151 R3_150 VSS rhigh w=3u l=8u
XR3_27 R3_150 R3_149 VSS rhigh w=3u l=8u
XR3_28 R3_149 R3_148 VSS rhigh w=3u l=8u
XR3_29 R3_148 R3_147 VSS rhigh w=3u l=8u
XR3_30 R3_147 R3_146 VSS rhigh w=3u l=8u
XR3_31 R3_146 R3_145 VSS rhigh w=3u l=8u
XR3_32 R3_145 R3_144 VSS rhigh w=3u l=8u
XR3_33 R3_144 R3_143 VSS rhigh w=3u l=8u
XR3_34 R3_143 R3_142 VSS rhigh w=3u l=8u
XR3_35 R3_142 R3_141 VSS rhigh w=3u l=8u
XR3_36 R3_141 R3_140 VSS rhigh w=3u l=8u
XR3_37 R3_140 R3_139 VSS rhigh w=3u l=8u
XR3_38 R3_139 R3_138 VSS rhigh w=3u l=8u
XR3_39 R3_138 R3_137 VSS rhigh w=3u l=8u
XR3_40 R3_137 R3_136 VSS rhigh w=3u l=8u
XR3_41 R3_136 R3_135 VSS rhigh w=3u l=8u
XR3_42 R3_135 R3_134 VSS rhigh w=3u l=8u
XR3_43 R3_134 R3_133 VSS rhigh w=3u l=8u
XR3_44 R3_133 R3_132 VSS rhigh w=3u l=8u
XR3_45 R3_132 R3_131 VSS rhigh w=3u l=8u
XR3_46 R3_131 R3_130 VSS rhigh w=3u l=8u
XR3_47 R3_130 R3_129 VSS rhigh w=3u l=8u
XR3_48 R3_129 R3_128 VSS rhigh w=3u l=8u
XR3_49 R3_128 R3_127 VSS rhigh w=3u l=8u
XR3_50 R3_127 R3_126 VSS rhigh w=3u l=8u
XR3_51 R3_126 R3_125 VSS rhigh w=3u l=8u
XR3_52 R3_125 R3_124 VSS rhigh w=3u l=8u
XR3_53 R3_124 R3_123 VSS rhigh w=3u l=8u
XR3_54 R3_123 R3_122 VSS rhigh w=3u l=8u
XR3_55 R3_122 R3_121 VSS rhigh w=3u l=8u
XR3_56 R3_121 R3_120 VSS rhigh w=3u l=8u
XR3_57 R3_120 R3_119 VSS rhigh w=3u l=8u
XR3_58 R3_119 R3_118 VSS rhigh w=3u l=8u
XR3_59 R3_118 R3_117 VSS rhigh w=3u l=8u
XR3_60 R3_117 R3_116 VSS rhigh w=3u l=8u
XR3_61 R3_116 R3_115 VSS rhigh w=3u l=8u
XR3_62 R3_115 R3_114 VSS rhigh w=3u l=8u
XR3_63 R3_114 R3_113 VSS rhigh w=3u l=8u
XR3_64 R3_113 R3_112 VSS rhigh w=3u l=8u
XR3_65 R3_112 R3_111 VSS rhigh w=3u l=8u
XR3_66 R3_111 R3_110 VSS rhigh w=3u l=8u
XR3_67 R3_110 R3_109 VSS rhigh w=3u l=8u
XR3_68 R3_109 R3_108 VSS rhigh w=3u l=8u
XR3_69 R3_108 R3_107 VSS rhigh w=3u l=8u
XR3_70 R3_107 R3_106 VSS rhigh w=3u l=8u
XR3_71 R3_106 R3_105 VSS rhigh w=3u l=8u
XR3_72 R3_105 R3_104 VSS rhigh w=3u l=8u
XR3_73 R3_104 R3_103 VSS rhigh w=3u l=8u
XR3_74 R3_103 R3_102 VSS rhigh w=3u l=8u
XR3_75 R3_102 R3_101 VSS rhigh w=3u l=8u
XR3_76 R3_101 R3_100 VSS rhigh w=3u l=8u
XR3_77 R3_100 R3_99 VSS rhigh w=3u l=8u
XR3_78 R3_99 R3_98 VSS rhigh w=3u l=8u
XR3_79 R3_98 R3_97 VSS rhigh w=3u l=8u
XR3_80 R3_97 R3_96 VSS rhigh w=3u l=8u
XR3_81 R3_96 R3_95 VSS rhigh w=3u l=8u
XR3_82 R3_95 R3_94 VSS rhigh w=3u l=8u
XR3_83 R3_94 R3_93 VSS rhigh w=3u l=8u
XR3_84 R3_93 R3_92 VSS rhigh w=3u l=8u
XR3_85 R3_92 R3_91 VSS rhigh w=3u l=8u
XR3_86 R3_91 R3_90 VSS rhigh w=3u l=8u
XR3_87 R3_90 R3_89 VSS rhigh w=3u l=8u
XR3_88 R3_89 R3_88 VSS rhigh w=3u l=8u
XR3_89 R3_88 R3_87 VSS rhigh w=3u l=8u
XR3_90 R3_87 R3_86 VSS rhigh w=3u l=8u
XR3_91 R3_86 R3_85 VSS rhigh w=3u l=8u
XR3_92 R3_85 R3_84 VSS rhigh w=3u l=8u
XR3_93 R3_84 R3_83 VSS rhigh w=3u l=8u
XR3_94 R3_83 R3_82 VSS rhigh w=3u l=8u
XR3_95 R3_82 R3_81 VSS rhigh w=3u l=8u
XR3_96 R3_81 R3_80 VSS rhigh w=3u l=8u
XR3_97 R3_80 R3_79 VSS rhigh w=3u l=8u
XR3_98 R3_79 R3_78 VSS rhigh w=3u l=8u
XR3_99 R3_78 R3_77 VSS rhigh w=3u l=8u
XR3_100 R3_77 R3_76 VSS rhigh w=3u l=8u
XR3_101 R3_76 R3_75 VSS rhigh w=3u l=8u
XR3_102 R3_75 R3_74 VSS rhigh w=3u l=8u
XR3_103 R3_74 R3_73 VSS rhigh w=3u l=8u
XR3_104 R3_73 R3_72 VSS rhigh w=3u l=8u
XR3_105 R3_72 R3_71 VSS rhigh w=3u l=8u
XR3_106 R3_71 R3_70 VSS rhigh w=3u l=8u
XR3_107 R3_70 R3_69 VSS rhigh w=3u l=8u
XR3_108 R3_69 R3_68 VSS rhigh w=3u l=8u
XR3_109 R3_68 R3_67 VSS rhigh w=3u l=8u
XR3_110 R3_67 R3_66 VSS rhigh w=3u l=8u
XR3_111 R3_66 R3_65 VSS rhigh w=3u l=8u
XR3_112 R3_65 R3_64 VSS rhigh w=3u l=8u
XR3_113 R3_64 R3_63 VSS rhigh w=3u l=8u
XR3_114 R3_63 R3_62 VSS rhigh w=3u l=8u
XR3_115 R3_62 R3_61 VSS rhigh w=3u l=8u
XR3_116 R3_61 R3_60 VSS rhigh w=3u l=8u
XR3_117 R3_60 R3_59 VSS rhigh w=3u l=8u
XR3_118 R3_59 R3_58 VSS rhigh w=3u l=8u
XR3_119 R3_58 R3_57 VSS rhigh w=3u l=8u
XR3_120 R3_57 R3_56 VSS rhigh w=3u l=8u
XR3_121 R3_56 R3_55 VSS rhigh w=3u l=8u
XR3_122 R3_55 R3_54 VSS rhigh w=3u l=8u
XR3_123 R3_54 R3_53 VSS rhigh w=3u l=8u
XR3_124 R3_53 R3_52 VSS rhigh w=3u l=8u
XR3_125 R3_52 R3_51 VSS rhigh w=3u l=8u
XR3_126 R3_51 R3_50 VSS rhigh w=3u l=8u
XR3_127 R3_50 R3_49 VSS rhigh w=3u l=8u
XR3_128 R3_49 R3_48 VSS rhigh w=3u l=8u
XR3_129 R3_48 R3_47 VSS rhigh w=3u l=8u
XR3_130 R3_47 R3_46 VSS rhigh w=3u l=8u
XR3_131 R3_46 R3_45 VSS rhigh w=3u l=8u
XR3_132 R3_45 R3_44 VSS rhigh w=3u l=8u
XR3_133 R3_44 R3_43 VSS rhigh w=3u l=8u
XR3_134 R3_43 R3_42 VSS rhigh w=3u l=8u
XR3_135 R3_42 R3_41 VSS rhigh w=3u l=8u
XR3_136 R3_41 R3_40 VSS rhigh w=3u l=8u
XR3_137 R3_40 R3_39 VSS rhigh w=3u l=8u
XR3_138 R3_39 R3_38 VSS rhigh w=3u l=8u
XR3_139 R3_38 R3_37 VSS rhigh w=3u l=8u
XR3_140 R3_37 R3_36 VSS rhigh w=3u l=8u
XR3_141 R3_36 R3_35 VSS rhigh w=3u l=8u
XR3_142 R3_35 R3_34 VSS rhigh w=3u l=8u
XR3_143 R3_34 R3_33 VSS rhigh w=3u l=8u
XR3_144 R3_33 R3_32 VSS rhigh w=3u l=8u
XR3_145 R3_32 R3_31 VSS rhigh w=3u l=8u
XR3_146 R3_31 R3_30 VSS rhigh w=3u l=8u
XR3_147 R3_30 R3_29 VSS rhigh w=3u l=8u
XR3_148 R3_29 R3_28 VSS rhigh w=3u l=8u
XR3_149 R3_28 R3_27 VSS rhigh w=3u l=8u
XR3_150 R3_27 R3_26 VSS rhigh w=3u l=8u
XR3_151 R3_26 R3_25 VSS rhigh w=3u l=8u
XR3_152 R3_25 R3_24 VSS rhigh w=3u l=8u
XR3_153 R3_24 R3_23 VSS rhigh w=3u l=8u
XR3_154 R3_23 R3_22 VSS rhigh w=3u l=8u
XR3_155 R3_22 R3_21 VSS rhigh w=3u l=8u
XR3_156 R3_21 R3_20 VSS rhigh w=3u l=8u
XR3_157 R3_20 R3_19 VSS rhigh w=3u l=8u
XR3_158 R3_19 R3_18 VSS rhigh w=3u l=8u
XR3_159 R3_18 R3_17 VSS rhigh w=3u l=8u
XR3_160 R3_17 R3_16 VSS rhigh w=3u l=8u
XR3_161 R3_16 R3_15 VSS rhigh w=3u l=8u
XR3_162 R3_15 R3_14 VSS rhigh w=3u l=8u
XR3_163 R3_14 R3_13 VSS rhigh w=3u l=8u
XR3_164 R3_13 R3_12 VSS rhigh w=3u l=8u
XR3_165 R3_12 R3_11 VSS rhigh w=3u l=8u
XR3_166 R3_11 R3_10 VSS rhigh w=3u l=8u
XR3_167 R3_10 R3_9 VSS rhigh w=3u l=8u
XR3_168 R3_9 R3_8 VSS rhigh w=3u l=8u
XR3_169 R3_8 R3_7 VSS rhigh w=3u l=8u
XR3_170 R3_7 R3_6 VSS rhigh w=3u l=8u
XR3_171 R3_6 R3_5 VSS rhigh w=3u l=8u
XR3_172 R3_5 R3_4 VSS rhigh w=3u l=8u
XR3_173 R3_4 R3_3 VSS rhigh w=3u l=8u
XR3_174 R3_3 R3_2 VSS rhigh w=3u l=8u
XR3_175 R3_2 R3_1 VSS rhigh w=3u l=8u
XR3_176 R3_1 VSS VSS rhigh w=3u l=8u

* op-amp input pair, 2 fingers of 10/8 um a side, 160 um2 each for offset;
* B drives the non-inverting side
XMNA_1 D1 A TAIL VSS sg13_lv_nmos w=10u l=8u as=3e-12 ad=3e-12 ps=20.6u pd=20.6u
XMNA_2 D1 A TAIL VSS sg13_lv_nmos w=10u l=8u as=3e-12 ad=3e-12 ps=20.6u pd=20.6u
XMNB_1 D2 B TAIL VSS sg13_lv_nmos w=10u l=8u as=3e-12 ad=3e-12 ps=20.6u pd=20.6u
XMNB_2 D2 B TAIL VSS sg13_lv_nmos w=10u l=8u as=3e-12 ad=3e-12 ps=20.6u pd=20.6u

* node A capacitor, 4 units of 50 x 50 um (15 pF): with the junctions off,
* R2A C_A must exceed R2B C_B so that the positive path through A never wins
XCA_1 A VSS cap_cmim w=50u l=50u
XCA_2 A VSS cap_cmim w=50u l=50u
XCA_3 A VSS cap_cmim w=50u l=50u
XCA_4 A VSS cap_cmim w=50u l=50u
.ends qbg_core

* ==========================================================================
* trim.spice  6-bit binary MIM trim bank
* ==========================================================================

.subckt trim top code0 code1 code2 code3 code4 code5 vdd vss

* ------------------------------------------------------------
* ---- Fixed capacitance ----
* ------------------------------------------------------------

* Built from 51 copies of the bit unit so that the 0.15 um edge growth of
* the MIM tracks the bits at the cap corners. 51 units plus 0.27 pF of
* off-bit series parasitics give 5.37 pF in the cell, and the node reaches
* C0 = 5.6 pF with 0.25 pF of outside load (Z outputs, gates, wire).
xcf01 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 fF unit
xcf02 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf03 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf04 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf05 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf06 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf07 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf08 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf09 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf10 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf11 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf12 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf13 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf14 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf15 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf16 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf17 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf18 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf19 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf20 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf21 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf22 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf23 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf24 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf25 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf26 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf27 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf28 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf29 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf30 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf31 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf32 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf33 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf34 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf35 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf36 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf37 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf38 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf39 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf40 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf41 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf42 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf43 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf44 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf45 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf46 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf47 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf48 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf49 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf50 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf51 top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------
* ---- Gate drivers ----
* ------------------------------------------------------------

* Two inverters per bit keep the sense of the code: a 1 turns the switch
* on and adds capacitance.
xdn0  code_bar0 code0     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static code, minimum drive
xdp0  code_bar0 code0     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x for balanced edges
xgn0  gate0     code_bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bit 5 gate to 90 % in 2.2 ns at ss, -40 C
xgp0  gate0     code_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdn1  code_bar1 code1     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1  code_bar1 code1     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn1  gate1     code_bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1  gate1     code_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdn2  code_bar2 code2     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2  code_bar2 code2     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn2  gate2     code_bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2  gate2     code_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdn3  code_bar3 code3     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp3  code_bar3 code3     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3  gate3     code_bar3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3  gate3     code_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdn4  code_bar4 code4     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp4  code_bar4 code4     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn4  gate4     code_bar4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp4  gate4     code_bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdn5  code_bar5 code5     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp5  code_bar5 code5     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn5  gate5     code_bar5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp5  gate5     code_bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* ---- Bottom-plate switches ----
* ------------------------------------------------------------

* Width scales with the bit, so Ron times the bit capacitance is the same
* 0.09 mrad at 1 MHz for every bit. An off bit's plate floats and follows
* the top plate through the drain junction divider. The junction and the
* reversed channel clamp its negative peaks 0.2 V to 0.36 V below vss.
xsw0  plate0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45 as=1.45 pd=10.58  ps=10.58    $ 150 ohm at ss, -40 C: x 100 fF = 0.09 mrad
xsw1  plate1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=20.58  ps=20.58    $ 2x bit 0
xsw2  plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8  as=5.8  pd=40.58  ps=40.58    $ 4x bit 0
xsw3  plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6 as=11.6 pd=80.58  ps=80.58    $ 8x bit 0
xsw4  plate4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=80  l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 16x bit 0
xsw5  plate5 gate5 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ 32x bit 0

* ------------------------------------------------------------
* ---- Binary bits ----
* ------------------------------------------------------------

* bit 0
xc0_01 top plate0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 6.92 um + 0.15 um edge: 100 fF

* bit 1
xc1_01 top plate1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1_02 top plate1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 2
xc2_01 top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_02 top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_03 top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_04 top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 3
xc3_01 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_02 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_03 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_04 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_05 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_06 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_07 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3_08 top plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 4
xc4_01 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_02 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_03 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_04 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_05 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_06 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_07 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_08 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_09 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_10 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_11 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_12 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_13 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_14 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_15 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4_16 top plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 5
xc5_01 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_02 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_03 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_04 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_05 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_06 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_07 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_08 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_09 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_10 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_11 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_12 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_13 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_14 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_15 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_16 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_17 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_18 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_19 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_20 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_21 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_22 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_23 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_24 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_25 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_26 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_27 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_28 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_29 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_30 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_31 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5_32 top plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends trim

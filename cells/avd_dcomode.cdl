* avd_dcomode: DCO mode and enable latches, decoder and CK driver
.SUBCKT avd_dcomode D0 D1 D2 D3 EN_L CK M0 M1 M2 EN PC OUT1 VDD VSS
*.PININFO M0:I M1:I M2:I EN:I PC:I OUT1:I D0:O D1:O D2:O D3:O EN_L:O CK:O VDD:B VSS:B
* latch enable G = PC & OUT1 | !EN_L, and its complement GN, for four latches
MP0 a PC VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 a OUT1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down of a in two stacks of half width, so that a lies inside the ndiff strip, with PC at VSS and OUT1 at a
MN0A h1a PC VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN0B h1b PC VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1A a OUT1 h1a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1B a OUT1 h1b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 G a VDD VDD sg13_lv_pmos m=1 w=1u l=130.00n ng=1
MP3 G EN_L VDD VDD sg13_lv_pmos m=1 w=1u l=130.00n ng=1
* pull-down of G in two stacks of half width, because 1 um does not fit the 0.96 um ndiff strip
MN2A G a h2a VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2B G a h2b VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN3A h2a EN_L VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN3B h2b EN_L VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* GN pull-up in two fingers of half width, so that GN lies inside both strips
MP4A GN G VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP4B GN G VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* GN pull-down in two fingers of half width
MN4A GN G VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4B GN G VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* latch of M0: AOI22 multiplexer and its feedback inverter
MP5 qn0_u G VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP6 qn0_u M0 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP7 qn0 GN qn0_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP8 qn0 q0 qn0_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN5 qn0 G qn0_a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 qn0_a M0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 qn0 GN qn0_b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 qn0_b q0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 q0 qn0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 q0 qn0 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* latch of M1: AOI22 multiplexer and its feedback inverter
MP10 qn1_u G VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP11 qn1_u M1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP12 qn1 GN qn1_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP13 qn1 q1 qn1_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN10 qn1 G qn1_a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 qn1_a M1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN12 qn1 GN qn1_b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 qn1_b q1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14 q1 qn1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN14 q1 qn1 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* latch of M2: AOI22 multiplexer and its feedback inverter
MP15 qn2_u G VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP16 qn2_u M2 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP17 qn2 GN qn2_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP18 qn2 q2 qn2_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN15 qn2 G qn2_a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 qn2_a M2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN17 qn2 GN qn2_b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN18 qn2_b q2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP19 q2 qn2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN19 q2 qn2 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* latch of EN: AOI22 multiplexer and its feedback inverter
MP20 qne_u G VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP21 qne_u EN VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP22 qne GN qne_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP23 qne qe qne_u VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN20 qne G qne_a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN21 qne_a EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN22 qne GN qne_b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN23 qne_b qe VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP24 qe qne VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN24 qe qne VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* latched enable driver, for four slices and the control
* EN_L driver in two fingers of half width, so that EN_L lies inside both strips
MP25A EN_L qne VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP25B EN_L qne VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN25A EN_L qne VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN25B EN_L qne VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
* decoder D_k = M >= 4 - k from the latches' inverted outputs, codes 5 to 7 acting as 4
* pull-ups of D3 from qn0 in two fingers, so that D3 lies inside the upper pdiff strip
MP26A D3 qn0 VDD VDD sg13_lv_pmos m=1 w=250.00n l=130.00n ng=1
MP26B D3 qn0 VDD VDD sg13_lv_pmos m=1 w=250.00n l=130.00n ng=1
MP27 D3 qn1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP28 D3 qn2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down of D3 in two stacks of half width, so that D3 lies inside the upper ndiff strip
MN26A D3 qn0 k1a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN26B D3 qn0 k1b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN27A k1a qn1 k2a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN27B k1b qn1 k2b VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN28A k2a qn2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN28B k2b qn2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP29 D2 qn1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP30 D2 qn2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down of D2 in two stacks of half width, so that D2 lies inside the upper ndiff strip
MN29A D2 qn1 k3a VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MN29B D2 qn1 k3b VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MN30A k3a qn2 VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MN30B k3b qn2 VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
* D1 = M2 | M1 & M0 as an OAI21 of qn0, qn1 and qn2
MP31 k4 qn0 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP32 D1 qn1 k4 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP33 D1 qn2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* the qn0 and qn1 pull-downs of D1 are 600 nm instead of 500 nm, because k5 is joined on Metal1 below the D1 node, which needs a node of at least 0.57 um
MN31 D1 qn0 k5 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN32 D1 qn1 k5 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* the qn2 pull-down of D1 in two fingers, so that k5 lies inside the upper ndiff strip
MN33A k5 qn2 VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MN33B k5 qn2 VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
* D0 inverter in two fingers of half width
MP34A D0 qn2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP34B D0 qn2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN34A D0 qn2 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MN34B D0 qn2 VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
* CK driver of PC, with the devices of sg13g2_inv_2 at the output
* ckn inverter in two fingers of half width
MP35A ckn PC VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MP35B ckn PC VDD VDD sg13_lv_pmos m=1 w=370.00n l=130.00n ng=1
MN35A ckn PC VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MN35B ckn PC VSS VSS sg13_lv_nmos m=1 w=250.00n l=130.00n ng=1
MP36 CK ckn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP37 CK ckn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN36 CK ckn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN37 CK ckn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* Five-bit trim DAC
.subckt trimdac t0 t1 t2 t3 t4 outp outn ibias vdd vss

* Bias references
xbiasn bias_mid bias_mid vss vss sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 5 uA reference, five 1u/8u fingers
xbiastop ibias ibias bias_mid vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ stacked diode; sets the cascode gate at two Vgs
xbiascopy copy_mid bias_mid vss vss sg13_lv_nmos w=4u l=8u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 uA, four of the five reference fingers
xbiascascode bias_p ibias copy_mid vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ holds the copy at the reference drain voltage, so the ratio holds over corners
xbiasp bias_p bias_p vdd vdd sg13_lv_pmos w=27u l=8u ng=27 as=5.28p ad=5.28p ps=38.56u pd=38.56u $ 27 unit fingers, so each unit source carries 148 nA

* Invert the code bits
xinv0n t0_bar t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xinv0p t0_bar t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred trip
xinv1n t1_bar t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xinv1p t1_bar t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred trip
xinv2n t2_bar t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xinv2p t2_bar t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred trip
xinv3n t3_bar t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xinv3p t3_bar t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred trip
xinv4n t4_bar t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xinv4p t4_bar t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a centred trip

* Bit 0, 1 unit source
xsource0_0 cell0 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xswitch0p outp t0_bar cell0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch; triode drop negligible at the bit current
xswitch0n outn t0 cell0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xswitch0p

* Bit 1, 2 unit sources
xsource1_0 cell1 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource1_1 cell1 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xswitch1p outp t1_bar cell1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch; triode drop negligible at the bit current
xswitch1n outn t1 cell1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xswitch1p

* Bit 2, 4 unit sources
xsource2_0 cell2 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource2_1 cell2 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource2_2 cell2 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource2_3 cell2 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xswitch2p outp t2_bar cell2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch; triode drop negligible at the bit current
xswitch2n outn t2 cell2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xswitch2p

* Bit 3, 8 unit sources
xsource3_0 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_1 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_2 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_3 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_4 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_5 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_6 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource3_7 cell3 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xswitch3p outp t3_bar cell3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch; triode drop negligible at the bit current
xswitch3n outn t3 cell3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xswitch3p

* Bit 4, 16 unit sources
xsource4_0 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_1 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_2 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_3 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_4 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_5 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_6 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_7 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_8 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_9 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_10 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_11 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_12 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_13 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_14 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xsource4_15 cell4 bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source; long for matching and output resistance
xswitch4p outp t4_bar cell4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch; triode drop negligible at the bit current
xswitch4n outn t4 cell4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xswitch4p

* Centre the range
* Two units into outp raise the threshold by about 0.2 fC, which places mid-code on the
* threshold with no mismatch at 27 C (trim bench, each process).
xcentre_0 outp bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ centring unit, 148 nA
xcentre_1 outp bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ centring unit, 148 nA
.ends trimdac

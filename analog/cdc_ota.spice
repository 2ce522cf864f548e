.subckt cdc_ota VDD VSS INP INM OUT IBN_OTA IBN_BST BOOST

* bias diodes
Xmp_dnorm IBN_OTA IBN_OTA VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmp_dboost IBN_BST IBN_BST VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmp_boost_off IBN_BST BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ parks the boost gate at VDD

* tail
Xmp_tail TAIL IBN_OTA VDD VDD sg13_lv_pmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  $ 45 nA
Xmp_tail_boost TAIL IBN_BST VDD VDD sg13_lv_pmos w=64u l=1u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u  $ 16 uA

* input pair
Xmp_inp FOLDL INP TAIL TAIL sg13_lv_pmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ near weak inversion at 8 uA
Xmp_inm FOLDR INM TAIL TAIL sg13_lv_pmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* folding sinks
Xmn_sinkl FOLDL VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Xmn_sinkr FOLDR VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* cascodes
Xmn_casl DIOL VCN FOLDL VSS sg13_hv_nmos w=40u l=2u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
Xmn_casr OUT VCN FOLDR VSS sg13_hv_nmos w=40u l=2u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u  $ wide and long for output resistance at 0.15 V
Xmp_casl DIOL VCP LOADL VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xmp_casr OUT VCP LOADR VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* load mirror
Xmp_loadl LOADL DIOL VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xmp_loadr LOADR DIOL VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* bias feeds
Xmp_feedn VBN IBN_OTA VDD VDD sg13_lv_pmos w=4.5u l=8u as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ sinks at 2.4 times an input device at tt, so the folded branches keep their poles above the crossover
Xmp_feedn_boost VBN IBN_BST VDD VDD sg13_lv_pmos w=5.6u l=1u as=1.9p ad=1.9p ps=11.88u pd=11.88u  $ sinks at 11.2 boost units, 3.2 above the input pair
Xmp_feedc VCN IBN_OTA VDD VDD sg13_lv_pmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* nmos bias
Xmn_bsink VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* The normal cascode gate is one hv diode at about 400 times the cascodes' current density, so
* that the folding nodes sit a few thermal voltages above VSS (0.12 to 0.16 V) and follow the
* weak-inversion sinks' saturation voltage over process and temperature. A diode stacked on an
* lv diode followed the lv threshold down and left the sinks in triode at the fast corner, where
* the OTA's offset then moved X's end of PD2 with temperature
* (doc/notes/cdc_ota-normal-cascode-bias.rst).
Xmn_vcn VCN VCN VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost cascode bias
* In boost the folding nodes follow a replica sink at VBN held below its saturation current
* (0.9 of a unit against 1.4 in Xmn_bsink, scaled to 0.8 of its width) plus the step of an hv
* diode at about 3 times the cascodes' current density, so that they track the sinks'
* saturation voltage over the corners instead of the lv threshold.
Xmp_feedr VCN IBN_BST VDD VDD sg13_lv_pmos w=3.6u l=1u as=1.22p ad=1.22p ps=8.28u pd=8.28u
Xmn_vcnb VCN VCN VCNR VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmn_repsw VCNR BOOST VCNS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ opens the replica in normal bias
Xmn_rep VCNS VBN VSS VSS sg13_lv_nmos w=3.2u l=2u ng=2 as=1.09p ad=0.61p ps=7.76u pd=3.96u

* pmos cascode bias
* the second sink follows VBN, so that the pmos cascode gate drops in boost and the loads keep
* about 0.3 V
Xmn_vcp VCP VCN VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn_vcp_boost VCP VBN VSS VSS sg13_lv_nmos w=0.3u l=3.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_vcp VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cdc_ota

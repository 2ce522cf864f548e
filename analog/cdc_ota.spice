.subckt cdc_ota VDD VSS INP INM OUT IBN_OTA IBN_BST BOOST

* bias diodes
Xmp_dnorm IBN_OTA IBN_OTA VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmp_dboost IBN_BST IBN_BST VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmp_boost_off IBN_BST BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ parks the boost gate at VDD

* tail
Xmp_tail TAIL IBN_OTA VDD VDD sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  $ 30 nA
Xmp_tail_boost TAIL IBN_BST VDD VDD sg13_lv_pmos w=48u l=1u ng=24 as=10.12p ad=9.52p ps=64.52u pd=59.92u  $ 12 uA

* input pair
Xmp_inp FOLDL INP TAIL TAIL sg13_lv_pmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ weak inversion at 3.5 uA
Xmp_inm FOLDR INM TAIL TAIL sg13_lv_pmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* folding sinks
Xmn_sinkl FOLDL VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Xmn_sinkr FOLDR VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* cascodes
Xmn_casl DIOL VCN FOLDL VSS sg13_hv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
Xmn_casr OUT VCN FOLDR VSS sg13_hv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
Xmp_casl DIOL VCP LOADL VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xmp_casr OUT VCP LOADR VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* load mirror
Xmp_loadl LOADL DIOL VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xmp_loadr LOADR DIOL VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* bias feeds
Xmp_feedn VBN IBN_OTA VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmp_feedn_boost VBN IBN_BST VDD VDD sg13_lv_pmos w=4.4u l=1u as=1.5p ad=1.5p ps=9.48u pd=9.48u  $ sinks at 8.8 boost units, 1.4 above the input pair
Xmp_feedc VCN IBN_OTA VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmp_feedc_boost VCN IBN_BST VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos bias
Xmn_bsink VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmn_vcn VCN VCN VCNM VSS sg13_hv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xmn_vcn_low VCNM VCNM VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pmos cascode bias
Xmn_vcp VCP VCNM VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_vcp VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cdc_ota

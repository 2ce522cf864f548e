.subckt cdc_bias VDD VDDH VSS BOOST BOOST_B IBN_OTA IBN_BST IBN_CAS

* reference mirror
xp1 vcn vbp VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 vbp vbp VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit branch, stacked diodes also give the cascode gate vcn
xc1 vcn vcn vbn VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 vbn vbn VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 8x branch
* cascoded because the lv nmos mirrors badly across drain voltage even at 4 um
xc2 vbp vcn n2d VSS sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
xn2 n2d vbn vr VSS sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
xr1 vr VSS VSS rhigh w=0.5u l=100u b=17  $ about 5.5 MOhm, 10 nA a branch

* start-up
* su is held low by its capacitor and by xsu_leak until the mirror runs and pulls it to VDD,
* so the injector is off in operation and only the leakage of xsu_leak remains
xsu_inj vcn su VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsu_chg su vbp VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu_leak su VSS VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsu_cap su VSS cap_cmim w=8u l=8u

* ota bias, 10 nA
xota1 nota vbn VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xota2 IBN_OTA vcn nota VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror cascode bias, 5 nA from two units in series
xcas1 ncas1 vbn VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas2 ncas2 vbn ncas1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas3 ncas3 vcn ncas2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas4 IBN_CAS VDD ncas3 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ takes the VDDH swing

* boost gate line
* kept apart from vbp because the switched boost drains kick their gate line by tens of mV
xbl1 nbl vbn VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbl2 vbp2 vcn nbl VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbl3 vbp2 vbp2 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbl_cap vbp2 VDD cap_cmim w=35u l=35u

* gives back the charge that the falling dbst pulls out of vbp2 through the boost units
xbl_comp BOOST vbp2 cap_cmim w=3.7u l=3.7u

* boost source, 21 units
xbs dbst vbp2 VDD VDD sg13_lv_pmos w=42u l=4u ng=21 as=14.28p ad=14.28p ps=98.28u pd=98.28u

* boost switches
xbswn dbst BOOST gcb VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbswp dbst BOOST_B gcb VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbclr1 gbst BOOST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbclr2 gcb BOOST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost mirror 1:5
* 4.5 um2 a unit: with 0.5 um2 units one slow mismatch sample of 40 mirrored 2.5 instead of 4.5, its
* OTA settled the setting-8 samples 8% short and it missed full_scale
* (doc/notes/cdc_bias-boost-mirror-mismatch.rst). The larger gates delay the boost: IBN_BST comes
* within 10% of its level 0.21 us after PS2 rises at slow, against 0.165 us with the short units.
* The cascode gate gcb also opens and closes the output
xbdc gcb gcb gbst VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbd gbst gbst VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbo nbo gbst VSS VSS sg13_lv_nmos w=15u l=1.5u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u
xbc nbc gcb nbo VSS sg13_lv_nmos w=5u l=0.13u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* output switch
* the pmos half keeps the off leakage low when fast and hot, the nmos half passes a port near 0.3 V
xbsw_outp IBN_BST BOOST_B nbc VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbsw_outn IBN_BST BOOST nbc VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw_vbn vbn VSS 5f
cw_vcn vcn VSS 5f
cw_vbp vbp VSS 5f
cw_vbp2 vbp2 VSS 5f
cw_gbst gbst VSS 3f
cw_dbst dbst VSS 2f
cw_gcb gcb VSS 2f
cw_nbc nbc VSS 2f

.ends cdc_bias

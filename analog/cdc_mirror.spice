.subckt cdc_mirror VDDH VSS MIN OUT IBN_CAS TRH0 TRH1 TRH2 TRH3 TRL0 TRL1 TRL2 TRL3

* cascode bias stack
Xmp_cas_low CASM CASM VDDH VDDH sg13_hv_pmos w=4.8u l=1.2u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
Xmp_cas_high IBN_CAS IBN_CAS CASM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* every ratio below is a count of 0.4 um by 3.6 um fingers, so k = (24 + TRIM) / 64. Between
* packets MIN rests near VDDH and each output finger leaks its zero-bias current into NINT, which
* scales with W/L: 1/9 keeps the 1.44 um^2 finger area for matching and leaks about 0.13 pA a
* finger at the fast corner.
Xmp_in MIN MIN VDDH VDDH sg13_hv_pmos w=25.6u l=3.6u ng=64 as=8.704p ad=8.704p ps=94.72u pd=94.72u

* every output finger drains into DSUM, the source of five cascodes in parallel. With a cascode
* of its own, the one finger of trim bit 0 (40 pA) had to charge its cascode's source, about
* 10 fF on the drawn core, alone, and codes with bits 0 to 2 took 64 packets to settle at the
* fast corner; the shared node settles on the whole output current within 16
* (doc/notes/cdc_mirror-shared-cascode.rst)

* fixed output
Xmp_out DSUM MIN VDDH VDDH sg13_hv_pmos w=9.6u l=3.6u ng=24 as=3.264p ad=3.264p ps=35.52u pd=35.52u
Xmp_cas_fix OUT IBN_CAS DSUM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRH and TRL come from cdc_levels. The pass and park switches are long because an off one leaks into MIN, which the mirror then
* subtracts from every packet.

* trim bit 0
Xmp_pass0 GATE0 TRL0 MIN VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park0 GATE0 TRH0 VDDH VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim0 DSUM GATE0 VDDH VDDH sg13_hv_pmos w=0.4u l=3.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xmp_cas_trim0 OUT IBN_CAS DSUM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 1
Xmp_pass1 GATE1 TRL1 MIN VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park1 GATE1 TRH1 VDDH VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim1 DSUM GATE1 VDDH VDDH sg13_hv_pmos w=0.8u l=3.6u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u
Xmp_cas_trim1 OUT IBN_CAS DSUM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 2
Xmp_pass2 GATE2 TRL2 MIN VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park2 GATE2 TRH2 VDDH VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim2 DSUM GATE2 VDDH VDDH sg13_hv_pmos w=1.6u l=3.6u ng=4 as=0.544p ad=0.544p ps=5.92u pd=5.92u
Xmp_cas_trim2 OUT IBN_CAS DSUM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 3
Xmp_pass3 GATE3 TRL3 MIN VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park3 GATE3 TRH3 VDDH VDDH sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim3 DSUM GATE3 VDDH VDDH sg13_hv_pmos w=3.2u l=3.6u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
Xmp_cas_trim3 OUT IBN_CAS DSUM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cdc_mirror

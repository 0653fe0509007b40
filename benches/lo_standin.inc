* lo_standin: the class-C drive of one lo_driver (coupler, bias feed and replica loop) for a tap source
* The lines are those of circuits/lo_driver.sp from xclo on, with its mirror reference.
.subckt lo_standin vcc gnd ib tap lo
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xclo tap lo cap_cmim w=13u l=13u
cw_clo lo gnd 8f
xrbl vb lo gnd rppd w=1u l=2.06u
xmpd pd pd vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpn pds ib gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrpn pd pds gnd rppd w=0.5u l=11.5u
xmpo vb pd vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=2.0p ad=2.9p ps=12.6u pd=21.2u
xqr vb br gnd gnd npn13G2 Nx=1
xcr tap br cap_cmim w=6.5u l=6.5u
cw_cr br gnd 2f
xrbr vb br gnd rppd w=1u l=9.1u
xcb vb gnd cap_cmim w=26u l=26u
cw_vb vb gnd 5f
cw_tap tap gnd 4f
.ends lo_standin

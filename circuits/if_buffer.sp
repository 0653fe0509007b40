* if_buffer: emitter-follower pair driving the 50 ohm IF outputs
.subckt if_buffer vcc gnd ib inp inn outp outn

* bias mirror, 50 uA in
xmref ib ib gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmlev sink ib gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.92p ps=9.16u pd=0.96u

* follower base level, one Vbe below vcc
* A PTAT rppd drop alone moves 0.2 V over temperature and pushes the sinks past
* 1.32 V at 2.7 V or into triode at 95 C, so the drop is mostly a diode.
xrlev vcc lev gnd rppd w=1u l=1.67u
xqlev lev lev vbb gnd npn13G2 Nx=1
xcdec vbb gnd cap_cmim w=20u l=20u

* sink drain protection, 0.55 to 1.15 V over corners
xqdrop vbb vbb sink gnd npn13G2 Nx=1

* input couplers, 250 fF, bottom plate on the core side
* The IF nodes step about 0.7 V when the LO starts. With 5 kOhm the time constant
* is 1.25 ns, and the coupler costs 1.1 dB at 1 GHz.
xcinp bp inp cap_cmim w=12.9u l=12.9u
xcinn bn inn cap_cmim w=12.9u l=12.9u
xrbp vbb bp gnd rppd w=1u l=19.1u
xrbn vbb bn gnd rppd w=1u l=19.1u

* collector diodes
* A diode drop tracks the follower's own Vbe, so Vce sits near 0.85 V at every
* corner (0.69 to 1.03 V at -12 dBm RF) and the collector has no Miller swing.
xqcp vcc vcc cp gnd npn13G2 Nx=4
xqcn vcc vcc cn gnd npn13G2 Nx=4

* followers, 3.3 mA, Nx=8 for re 3.6 ohm
xqfp cp bp outp gnd npn13G2 Nx=8
xqfn cn bn outn gnd npn13G2 Nx=8

* sinks, 62x the reference
* 3.3 mA at 27 C, 3.0 mA at -40 C, above the 2.6 mA peak into 50 ohm at -12 dBm RF.
xmsp outp ib gnd gnd sg13_lv_nmos w=248u l=1u ng=62 as=59.92p ad=59.52p ps=37.96u pd=29.76u
xmsn outn ib gnd gnd sg13_lv_nmos w=248u l=1u ng=62 as=59.92p ad=59.52p ps=37.96u pd=29.76u

* wire loads
cw_inp inp gnd 25f
cw_inn inn gnd 25f
cw_bp bp gnd 3f
cw_bn bn gnd 3f
cw_cp cp gnd 2f
cw_cn cn gnd 2f
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends if_buffer

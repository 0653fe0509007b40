* balun: 10 dB pad, common-base and common-emitter pair with cascodes
.subckt balun vcc gnd ib lo_in outp outn

* 10 dB pi pad
* 96.3 / 71.2 / 96.3 ohm; 10 um wide so the heads stay small; S11 -21 dB
xrpad1 lo_in gnd gnd rppd w=10u l=3.435u
xrpad2 lo_in pad gnd rppd w=10u l=2.469u
xrpad3 pad gnd gnd rppd w=10u l=3.435u

* bias ladder
xmdiode ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 500 ohm at 100 uA puts the cascode bases 50 mV below vcc
xrladder vcc cascode_bias gnd rppd w=2u l=3.588u
* The main bases sit one Vbe below the cascode bases. A diode instead of a resistor
* holds the main Vce near 0.8 V at every corner, where a PTAT drop spreads by 1.6x.
xqladder1 cascode_bias cascode_bias base_bias gnd npn13G2 Nx=1
xqladder2 base_bias base_bias ladder gnd npn13G2 Nx=1
xmladder ladder ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 0.6 pF and 1.35 pF, AC ground for the cascode and common-base bases
xcladder1 cascode_bias gnd cap_cmim w=20u l=20u
xcladder2 base_bias gnd cap_cmim w=30u l=30u

* common base
* 216 fF coupler, 37 ohm at 20 GHz
xccb cb_input pad cap_cmim w=12u l=12u
* 180 ohm with 35 fF across it matches the common-emitter side, whose sink drain
* capacitance makes its degeneration capacitive (balance 0.04 dB, 179.7 deg at 20 GHz)
xrcb cb_input cb_emitter gnd rppd w=4u l=2.504u
xccomp cb_input cb_emitter cap_cmim w=4.8u l=4.8u
* 1.4 mA, fT about 320 GHz; signal current 0.45 mA peak at 0 dBm
xqcb cb_collector base_bias cb_emitter gnd npn13G2 Nx=1
xmcb cb_emitter ib gnd gnd sg13_lv_nmos w=56u l=1u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u
* cascode, Vce 0.65 V at tt, at most 1.0 V with the LO swing at fast_cold
xqcbcas outp cascode_bias cb_collector gnd npn13G2 Nx=1
* 220 ohm gives 100 mV peak per side at 0 dBm, sized for 15 to 19 mV at the adder bases
xrloadp vcc outp gnd rppd w=4u l=3.12u

* common emitter
* 340 fF coupler into the base, 5 kohm bias feed
xcce ce_base pad cap_cmim w=15u l=15u
xrce ce_base base_bias gnd rppd w=1u l=19.08u
* 1.4 mA like the common-base device
xqce ce_collector ce_base ce_emitter gnd npn13G2 Nx=1
xmce ce_emitter ib gnd gnd sg13_lv_nmos w=56u l=1u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u
* 250 ohm degeneration through a 1.35 pF bypass, so no DC drop eats the emitter headroom
xrdegen ce_emitter ce_bypass gnd rppd w=4u l=3.582u
xcdegen ce_bypass gnd cap_cmim w=30u l=30u
xqcecas outn cascode_bias ce_collector gnd npn13G2 Nx=1
xrloadn vcc outn gnd rppd w=4u l=3.12u

* wire loads
cw_pad pad gnd 58.8f
cw_cb_input cb_input gnd 3f
cw_cb_emitter cb_emitter gnd 6.5f
cw_cb_collector cb_collector gnd 3f
cw_ce_base ce_base gnd 3f
cw_ce_emitter ce_emitter gnd 3f
cw_ce_collector ce_collector gnd 3f
cw_outp outp gnd 3f
cw_outn outn gnd 3f
.ends balun

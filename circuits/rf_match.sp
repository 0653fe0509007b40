* rf_match: 81 GHz L-C match from the 2 x 50 ohm pads to the RF quad bases
.subckt rf_match gnd rfinp rfinn rfp rfn

* Sized with .ac into the biased core: S11 below -14 dB from 76 to 84 GHz at 27 C,
* 1.9 dB lost in the inductors at 81 GHz.

* DC blocks, 130 fF, bottom plate on the pad side
xcbp mp rfinp cap_cmim w=9.31u l=9.31u
xcbn mn rfinn cap_cmim w=9.31u l=9.31u

* series inductors, 220 pH
xlsp mp rfp inductor_q10 l=220p f0=81g
xlsn mn rfn inductor_q10 l=220p f0=81g

* The bases sit at equal DC, so the shunt inductor goes across them and carries no DC.
xlsh rfp rfn inductor_q10 l=800p f0=81g

* wire loads
cw_cbp rfinp gnd 13f
cw_cbn rfinn gnd 13f
cw_padp rfinp gnd 3f
cw_padn rfinn gnd 3f
cw_mp mp gnd 3f
cw_mn mn gnd 3f
.ends rf_match

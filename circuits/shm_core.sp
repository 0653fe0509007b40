* shm_core: 4x subharmonic mixer core, eight class-C LO devices under an RF quad
.subckt shm_core vcc gnd ib lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 rfp rfn ifp ifn

* bias mirror, 50 uA in, 100 uA out
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmlev sink ib gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* RF base level, 0.7 to 1.0 V below vcc
* The level splits the supply between the two device rows. The class-C pulses dip
* the group nodes, and at -12 dBm the IF swings up, so the RF quad needs the larger
* share at 2.7 V: it sees at most 1.49 V there (slow_cold), while the LO devices
* keep 0.56 V at slow_hot.
xrlev vcc vrb gnd rppd w=1u l=19.5u
xcdec vrb gnd cap_cmim w=10u l=10u

* sink drain protection: xrdrop takes back what xrlev gives up, so the drain
* stays near 1 V at 2.7 V and -40 C
xqdrop vrb vrb drop gnd npn13G2 Nx=1
xrdrop drop sink gnd rppd w=1u l=11.5u

* RF base feeds, 5 kOhm against 270 ohm of base input at 81 GHz
xrbp vrb rfp gnd rppd w=1u l=19.1u
xrbn vrb rfn gnd rppd w=1u l=19.1u

* LO group A, lines 0/2/4/6
* Each LO transistor is four separate Nx=1 devices: together Nx=4 for 0.5 mA mean
* with class-C peaks of 2.7 mA (re 7 ohm, ikf 9 mA), and four area draws, which
* halve the line spread of one Nx=4 instance (0.77 degree sigma at slow_hot).
* A lone Nx=1 (re 28 ohm, ikf 2.3 mA) delivered a quarter of the 80 GHz current.
xqa0a ga lo0 gnd gnd npn13G2 Nx=1
xqa0b ga lo0 gnd gnd npn13G2 Nx=1
xqa0c ga lo0 gnd gnd npn13G2 Nx=1
xqa0d ga lo0 gnd gnd npn13G2 Nx=1
xqa2a ga lo2 gnd gnd npn13G2 Nx=1
xqa2b ga lo2 gnd gnd npn13G2 Nx=1
xqa2c ga lo2 gnd gnd npn13G2 Nx=1
xqa2d ga lo2 gnd gnd npn13G2 Nx=1
xqa4a ga lo4 gnd gnd npn13G2 Nx=1
xqa4b ga lo4 gnd gnd npn13G2 Nx=1
xqa4c ga lo4 gnd gnd npn13G2 Nx=1
xqa4d ga lo4 gnd gnd npn13G2 Nx=1
xqa6a ga lo6 gnd gnd npn13G2 Nx=1
xqa6b ga lo6 gnd gnd npn13G2 Nx=1
xqa6c ga lo6 gnd gnd npn13G2 Nx=1
xqa6d ga lo6 gnd gnd npn13G2 Nx=1

* LO group B, lines 1/3/5/7
xqb1a gb lo1 gnd gnd npn13G2 Nx=1
xqb1b gb lo1 gnd gnd npn13G2 Nx=1
xqb1c gb lo1 gnd gnd npn13G2 Nx=1
xqb1d gb lo1 gnd gnd npn13G2 Nx=1
xqb3a gb lo3 gnd gnd npn13G2 Nx=1
xqb3b gb lo3 gnd gnd npn13G2 Nx=1
xqb3c gb lo3 gnd gnd npn13G2 Nx=1
xqb3d gb lo3 gnd gnd npn13G2 Nx=1
xqb5a gb lo5 gnd gnd npn13G2 Nx=1
xqb5b gb lo5 gnd gnd npn13G2 Nx=1
xqb5c gb lo5 gnd gnd npn13G2 Nx=1
xqb5d gb lo5 gnd gnd npn13G2 Nx=1
xqb7a gb lo7 gnd gnd npn13G2 Nx=1
xqb7b gb lo7 gnd gnd npn13G2 Nx=1
xqb7c gb lo7 gnd gnd npn13G2 Nx=1
xqb7d gb lo7 gnd gnd npn13G2 Nx=1

* group inductor
* The group nodes swing in anti-phase at 80 GHz with equal DC, so one inductor
* across them carries no DC. The RF emitters hold each node near 15 ohm, so the
* tuning is broad: 120 to 300 pH moves the IF by 0.5 dB at most, 200 pH is best.
xlgrp ga gb inductor_q10 l=200p f0=80g

* RF quad, 1 mA mean each, Nx=2 for re 14 ohm
xqr1 ifp rfp ga gnd npn13G2 Nx=2
xqr2 ifn rfn ga gnd npn13G2 Nx=2
xqr3 ifn rfp gb gnd npn13G2 Nx=2
xqr4 ifp rfn gb gnd npn13G2 Nx=2

* IF loads, 360 ohm, 0.72 V at 2 mA
xrlp vcc ifp gnd rppd w=4u l=5.31u
xrln vcc ifn gnd rppd w=4u l=5.31u

* IF shunt, 100 fF
* LO amplitude or current mismatch inside a group leaves 20 GHz in common mode,
* which only this shunt filters. 5% on one line gives 37 dB of isolation here
* against 34 dB with 40 fF, for 0.4 dB less IF gain.
xcfp vcc ifp cap_cmim w=8.16u l=8.16u
xcfn vcc ifn cap_cmim w=8.16u l=8.16u

* wire loads
cw_ga ga gnd 3f
cw_gb gb gnd 3f
cw_rfp rfp gnd 3f
cw_rfn rfn gnd 3f
cw_ifp ifp gnd 4f
cw_ifn ifn gnd 4f
cw_cfp ifp gnd 10f
cw_cfn ifn gnd 10f
cw_lo0 lo0 gnd 2f
cw_lo1 lo1 gnd 2f
cw_lo2 lo2 gnd 2f
cw_lo3 lo3 gnd 2f
cw_lo4 lo4 gnd 2f
cw_lo5 lo5 gnd 2f
cw_lo6 lo6 gnd 2f
cw_lo7 lo7 gnd 2f
.ends shm_core

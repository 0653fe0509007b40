# Sizing tables

These tables give the device numbers that the circuit comments quote when they explain a size. Every table is simulated from the SG13G2 models in the PDK at tt (27 C) and is rewritten by its generator, so a table should never be edited by hand. The first comment line of each CSV names the generator and the corner, and the next lines say how the numbers were taken.

| Table | Generator | Contents |
|---|---|---|
| npn13g2_ft.csv | `python3 -m rodoc.sizing.npn13g2_ft` | npn13G2 fT, gm, beta, Cpi and Cmu against Ic for Nx = 1, 2, 4 and 8 (0.05 to 3 mA per Nx) at vce = 1.0 V |
| nmos_gmid.csv | `python3 -m rodoc.sizing.nmos_gmid` | sg13_lv_nmos ID/W, Vgs, Vdsat and gm/gds against gm/ID for L = 0.13, 0.5 and 1 um at vds = 0.6 V |
| cml_delay.csv | `python3 -m rodoc.sizing.cml_delay` | delay and 20 to 80 % transition of an npn13G2 CML stage against tail current (0.5 to 4 mA), swing R*I (200 to 400 mV) and load C (10 to 50 fF) |

The generators need ngspice and `$PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. They run one or two ngspice processes with one thread each, and every one finishes in under 20 s. Use `--corner slow_hot` (or `slow_cold`, `fast_cold`) to see another corner; the output then gets the corner as a suffix and is not kept in the repository.

We take fT as f times |h21| at 20 GHz, where the curve is flat to within a few percent at every bias in the table. The gm column is |y21| at 1 GHz, above the thermal corner of the self-heating network, so it is lower than the slope of the DC Ic(Vbe) curve at high current.

The CML table is a characterisation netlist and not the IP. It uses ideal load resistors and capacitors, an ideal tail source and an ideal level shift that puts each stage input 0.6 V below vcc, standing in for the coupler and input bias of a real stage. The measured stage is the second of three equal stages, so its input edge and its load are realistic. Nx is 1 up to 2.5 mA of tail and 2 above. Because R and C are ideal, only the npn13G2 models and the supply change with the corner.

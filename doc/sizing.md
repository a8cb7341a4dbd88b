# Sizing

Every MOS in ovate-cells is sized from its drain current, channel length and inversion coefficient, following the inversion-coefficient method of the reference paper (A CAD Methodology for Optimizing Transistor Current and Sizing in Analog CMOS Design). The width follows from W = ID·L/(I0·IC), and `ovate_cells.sizing.size_mos` splits it into fingers that the PCell draws (0.3 to 10 µm on the 10 nm grid). No width is typed in anywhere.

## Extraction

`make sizing-tables` writes two committed tables from ngspice runs, one folder and one thread per run.

- `ovate_cells/sizing/tables/mos_i0_n.csv` holds sg13_lv_nmos and sg13_lv_pmos in all five cornerMOSlv sections (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), at −40, 27 and 85 °C, for twelve lengths from 0.13 to 10 µm and six finger widths from 0.3 to 10 µm (2160 rows, 104 s on 6 jobs with `python -m ovate_cells.sizing.extract` on the working tree of commit b75f505).
- `ovate_cells/sizing/tables/npn13g2.csv` holds npn13G2 in hbt_typ, hbt_bcs and hbt_wcs at the same temperatures, for Nx = 1, 2 and 4 and collector currents from 10 µA to 1 mA.

Each MOS row comes from three VGS sweeps of a two-finger device, from −0.3 to 1.2 V in 2 mV steps, at |VDS| = 0.6 V and 25 mV either side of it. n, I0, the gate capacitance and the off current come from the 0.6 V sweep alone. n is taken from the steepest subthreshold slope, IC at each bias from the EKV relation gm/ID·n·UT = 2/(1 + sqrt(1 + 4·IC)), and I0 as the median of ID/(IC·W/L) between IC = 0.3 and 3. The off current per square is read at VGS = 0. The sweep starts below 0 V, because the steepest slope lies there at fast and hot corners. Started at 0 V, the same nmos at L = 1 µm read n 0.86 % high and I0 2.9 % high at mos_ff and 85 °C (a one-off run of `extract()` with the start moved to 0 V).

gds is the centred difference of the 0.575 and 0.625 V sweeps, so VA = ID/gds belongs to |VDS| = 0.6 V, the bias of every other column. The forward difference from 0.6 to 0.7 V that the table used before measured gds near 0.65 V, and the pmos gds still falls steeply there (1.42 µS at 0.6 V, 1.21 µS at 0.65 V at L = 1 µm and IC 30), so its VA read up to 17 % high. We took the step from the model. Against PSP's own gds along the 0.6 V sweep (sg13_lv_pmos, mos_tt, 27 °C, L = 1 and 5 µm, 10 µm fingers), the centred difference reads VA at IC 30 0.2 to 0.3 % low at 25 mV, 1.0 to 1.3 % low at 50 mV and 4.0 to 5.4 % low at 100 mV. Below IC 30 the error at 25 mV stays under 0.1 %.

gm/ID is the slope of ln ID against VGS, taken on the mean of ln ID of the two side sweeps. That slope reads within 0.03 % of the slope of a 0.6 V sweep run at `reltol` 1e-6 (seven rows, a one-off run). The 0.6 V sweep itself runs at the default `reltol`, and a single point that settled off read its slope 1.1 % low (sg13_lv_pmos, mos_tt, 85 °C, L = 0.5 µm, 0.5 µm fingers, IC 0.1). Over the whole table the two slopes part by up to 1.9 %.

The two side sweeps run at `reltol` 1e-6. At the default 1e-3 a single sweep point can settle 0.1 % off, which over the 50 mV difference put isolated VA points up to 17 % low (sg13_lv_pmos, mos_tt, 85 °C, L = 0.5 µm, 0.5 µm fingers, IC 0.1). The 0.6 V sweep runs first at the default, so the centred difference moved only the VA columns. Every n, I0, gate capacitance and off current in the table is the same as with the forward difference, digit for digit (a diff of the two tables). The VA columns fell by a median of 3 % for the nmos and 7 % for the pmos, and the pmos VA at IC 30 by up to 31 % (hot, long devices). A few points rose instead, where the old table held a point that had settled off (up to 57 % at sg13_lv_pmos, mos_ss, 85 °C, L = 1.5 µm, 0.3 µm fingers, IC 0.1).

The module reads the table and never runs ngspice on a query. It interpolates bilinearly in log L and log finger width, then linearly in temperature (the off current in log). L, finger width, temperature and IC outside 0.13 to 10 µm, 0.3 to 10 µm, −40 to 85 °C and 0.01 to 100 are errors. Because I0 depends on the finger width, `size_mos` repeats the split until the finger count settles. Where the fingers are capped at the narrowest width the PCell draws (`max_finger_um = 0.3`), the split can round under it. The device is then drawn with the nearest whole number of 0.3 µm fingers, and its drawn IC, which `size_mos` reports, carries the difference (IC 0.98 for 1 µA asked at IC 1 and L = 1 µm). At L = 1 µm, mos_tt and 27 °C, the nmos I0 is 0.682 µA on 0.3 µm fingers and 0.774 µA on 10 µm fingers, and the pmos I0 moves the other way, from 0.256 to 0.202 µA.

The sg13_lv_nmos and sg13_lv_pmos figures at L = 1 µm and 10 µm fingers are listed below, from `python -m ovate_cells.sizing.extract --summary 1.0`.

| Model | Section | T (°C) | n | I0 (µA) | VA at IC 0.1 / 1 / 10 (V) | Off current (nA/square) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | mos_tt | -40 | 1.217 | 0.692 | 1.32 / 1.6 / 3.14 | 0.0125 |
| sg13_lv_nmos | mos_tt | 27 | 1.216 | 0.773 | 1.4 / 1.78 / 3.74 | 0.549 |
| sg13_lv_nmos | mos_tt | 85 | 1.223 | 0.794 | 1.49 / 1.94 / 4.21 | 5.6 |
| sg13_lv_nmos | mos_ss | -40 | 1.198 | 0.641 | 1.27 / 1.55 / 3.08 | 0.00189 |
| sg13_lv_nmos | mos_ss | 27 | 1.198 | 0.718 | 1.35 / 1.72 / 3.65 | 0.128 |
| sg13_lv_nmos | mos_ss | 85 | 1.207 | 0.739 | 1.43 / 1.86 / 4.11 | 1.68 |
| sg13_lv_nmos | mos_ff | -40 | 1.231 | 0.749 | 1.37 / 1.65 / 3.22 | 0.066 |
| sg13_lv_nmos | mos_ff | 27 | 1.225 | 0.827 | 1.46 / 1.85 / 3.81 | 2.01 |
| sg13_lv_nmos | mos_ff | 85 | 1.228 | 0.838 | 1.56 / 2.01 / 4.28 | 16.4 |
| sg13_lv_nmos | mos_sf | -40 | 1.207 | 0.665 | 1.29 / 1.57 / 3.11 | 0.0049 |
| sg13_lv_nmos | mos_sf | 27 | 1.207 | 0.744 | 1.38 / 1.75 / 3.69 | 0.267 |
| sg13_lv_nmos | mos_sf | 85 | 1.214 | 0.765 | 1.46 / 1.9 / 4.15 | 3.07 |
| sg13_lv_nmos | mos_fs | -40 | 1.222 | 0.717 | 1.34 / 1.62 / 3.18 | 0.0288 |
| sg13_lv_nmos | mos_fs | 27 | 1.222 | 0.802 | 1.43 / 1.82 / 3.78 | 1.05 |
| sg13_lv_nmos | mos_fs | 85 | 1.226 | 0.816 | 1.52 / 1.98 / 4.24 | 9.61 |
| sg13_lv_pmos | mos_tt | -40 | 1.195 | 0.151 | 25.6 / 11.1 / 12 | 0.000147 |
| sg13_lv_pmos | mos_tt | 27 | 1.217 | 0.202 | 30.8 / 13.9 / 14.2 | 0.00205 |
| sg13_lv_pmos | mos_tt | 85 | 1.246 | 0.253 | 34.4 / 16.2 / 15.6 | 0.0399 |
| sg13_lv_pmos | mos_ss | -40 | 1.185 | 0.145 | 25.5 / 11.1 / 11.9 | 3.71e-05 |
| sg13_lv_pmos | mos_ss | 27 | 1.207 | 0.192 | 30.8 / 13.9 / 14.2 | 0.000481 |
| sg13_lv_pmos | mos_ss | 85 | 1.241 | 0.241 | 34.2 / 16.2 / 15.6 | 0.0136 |
| sg13_lv_pmos | mos_ff | -40 | 1.214 | 0.161 | 25.3 / 11.1 / 12 | 0.000602 |
| sg13_lv_pmos | mos_ff | 27 | 1.230 | 0.215 | 30.7 / 13.9 / 14.2 | 0.00927 |
| sg13_lv_pmos | mos_ff | 85 | 1.252 | 0.267 | 34.5 / 16.2 / 15.5 | 0.135 |
| sg13_lv_pmos | mos_sf | -40 | 1.202 | 0.155 | 25.5 / 11.1 / 12 | 0.000295 |
| sg13_lv_pmos | mos_sf | 27 | 1.224 | 0.209 | 30.8 / 13.9 / 14.2 | 0.00436 |
| sg13_lv_pmos | mos_sf | 85 | 1.249 | 0.260 | 34.5 / 16.2 / 15.5 | 0.0728 |
| sg13_lv_pmos | mos_fs | -40 | 1.189 | 0.147 | 25.6 / 11.1 / 11.9 | 7.35e-05 |
| sg13_lv_pmos | mos_fs | 27 | 1.212 | 0.197 | 30.8 / 13.9 / 14.2 | 0.000992 |
| sg13_lv_pmos | mos_fs | 85 | 1.244 | 0.247 | 34.3 / 16.2 / 15.6 | 0.0228 |

Note that the nmos Early voltage is low in this model, under 2 V at IC 1 and L = 1 µm, so an nmos reaches an intrinsic gain of 40 only at long L or low IC.

## Relations

Each sized device (`MosSize`) gives gm/ID, VDSAT = 2·UT·sqrt(IC + 0.25) + 3·UT, VA, the intrinsic gain gm/ID·VA and the intrinsic bandwidth fTi = gm/(2π·(Cgs + Cgb)). gm/ID, VA and the gate capacitance come from the model through the table. The extraction reads all three at eight inversion coefficients (IC 0.01, 0.03, 0.1, 0.3, 1, 3, 10 and 30, with IC = ID/(I0·W/L) on the row's own I0), interpolating between sweep points in log IC.

- gm/ID = d ln ID/dVGS on the mean of the two side sweeps, in 1/V (columns `gm_id_ic…_per_v`).
- VA = ID/gds, with gds the centred difference of the sweeps 25 mV either side of |VDS| = 0.6 V.
- The capacitance is PSP's operating-point cgs + cgb per drawn gate area, in fF/µm² (columns `cg_ic…_ff_um2`), along the |VDS| = 0.6 V sweep.

ngspice saves cgs and cgb of the OSDI device as vectors along a DC sweep (`save @n.xm1.nsg13_lv_nmos[cgs]` before `dc`), so the capacitance comes from the 0.6 V sweep and needs no run of its own. Along the 2 mV sweep both equal an `op` at the same bias to the printed digits. Note that this does not hold for gm. At 0.1 V steps the sweep's gm read 10 to 19 % above an `op` at VGS = 0.4 to 0.6 V, and at 2 mV steps it still read up to 0.3 % high at IC 0.01, so the table takes gm/ID from the slope of ln ID instead.

Against PSP's gm/ids from an `op` at each of the eight IC points of every row (17,280 points, a one-off script on the table above), the table's gm/ID agrees within 0.16 % from IC 0.1 up. At IC 0.01 and 0.03, 54 points lie more than 1 % off, all at L ≥ 3 µm and all but one on the pmos, and the worst reads 2.0 % off. Two effects cause them. At 85 °C the drain current that the sweep measures carries the drain junction leakage, 1.8 % of ID at IC 0.01 for sg13_lv_pmos at mos_ff and L = 10 µm, so the table reads low against gm/ids (37 of the points). At −40 and 27 °C a side sweep near 0.1 nA settles only to ngspice's abstol, which put single points up to 2.0 % high.

fTi = gm/ID·IC·I0/(2π·cg·L²), so W cancels. The module interpolates VA and cg in log IC, after the same interpolation in L, finger width and temperature as I0. gm/ID enters all of these interpolations as its ratio to the EKV relation 2/(n·UT·(1 + sqrt(1 + 4·IC))), taken on the row's own n and temperature, and the module multiplies the interpolated ratio back by the relation. The ratio stays smooth where gm/ID bends between the half-decade points, and the relation carries the 1/T of gm/ID across the temperature interpolation. Against the dense sweep, the ratio reads within 0.6 % between table points on the median row, and up to 3.3 % low between IC 10 and 30 at L = 0.13 µm (sg13_lv_pmos, mos_sf, 85 °C, 0.5 µm fingers, near IC 19). Interpolating gm/ID itself read up to 3.7 % low there and 1.8 % low on the median row. The EKV figure remains available as `MosSize.ekv_gm_over_id`, and the exploration prints the gain from it beside the table's, as it prints the paper's fTi.

The module accepts IC from 0.01 to 100. Every row starts below IC 0.001 and reaches at least IC 48 at VGS = 1.2 V (the lowest is sg13_lv_pmos at mos_ss, 85 °C, L = 0.13 µm and 0.3 µm fingers), so every row holds all eight points and no table value is extrapolated. Above IC 30 the module holds VA, cg and the gm/ID ratio at their IC 30 values, so gm/ID keeps the fall of the EKV relation, and gain and fTi between IC 30 and 100 are estimates, which the exploration does not judge. At IC 40, gm/ID reads 1.2 % above PSP for the VCO's Itot mirror (sg13_lv_pmos, L = 3.2 µm, mos_ss, −40 °C) and 0.4 % above for its Ix mirror (sg13_lv_nmos, L = 10 µm), where the EKV relation read 5.0 % above and 2.1 % below. At IC 60 and L = 1 µm (mos_tt, 27 °C) it reads 8.1 % high for the pmos and 4.7 % high for the nmos, against 16.8 and 4.0 % from the relation. Outside IC 0.01 to 100, gm/ID, VA, cg, gain and fTi raise SizingError.

`make bench-sizing` (`python -m ovate_cells.sizing.bench`) sizes a 20 µA device on its drawn finger split at IC 0.1 to 30 (at L = 0.13 µm, IC 30 would need fingers under 0.3 µm and is not drawn), biases it in ngspice at |VDS| = 0.6 V and reads the model's operating point. On the working tree of commit b75f505, `python -m ovate_cells.sizing.bench` gives the following agreement, taken from its printed digits. The EKV row comes from the same command on commit 6f20684, before the table held gm/ID.

| Figure | Agreement with PSP |
|---|---|
| gm/ID | within 0.2 % at L ≥ 1 µm and within 0.5 % at L = 0.13 µm |
| VDSAT | at L ≥ 1 µm within 5 % at IC 0.1, 2 to 7 % above vdss at IC 0.3 and 9 to 19 % above from IC 1. At L = 0.13 µm up to 15 % off either way. |
| Intrinsic gain | within 0.4 % at L ≥ 1 µm and within 0.8 % at L = 0.13 µm |
| fTi | within 0.8 % at L ≥ 1 µm and at L = 0.13 µm |
| gm/ID from the EKV relation | within 2 % at L ≥ 1 µm, except the pmos at IC 10 (1 to 3 % high) and IC 30 (4 to 8 % high). At L = 0.13 µm within 4 %, except the nmos at IC 10 (7 % low at mos_ff and 85 °C, 11 % low at mos_tt and 27 °C). |
| fTi from the paper's relation | 23 to 54 % below PSP at L ≥ 1 µm and 73 to 87 % below at L = 0.13 µm |

Both sides take the model's capacitance and VA at the same bias, so the gain and fTi errors are the gm/ID error, the interpolation between finger widths and the printed digits. `tests/test_sizing.py` holds VA to 2 % and the gain to 7 % at IC 0.3 and 30 at L = 1 and 5 µm. It holds gm/ID to 3 % at L = 0.13 µm and IC 10 on a 100 µA device at mos_ss, −40 °C and mos_ff, 85 °C, where the EKV relation read 0.897 and 0.915 of PSP for the nmos and 1.073 and 1.026 for the pmos. The pmos at L = 1 µm and IC 30, whose gain the EKV relation read 8.0 % high, is no longer an expected failure (69.8 against 69.6 V/V).

The pmos gm/ID error of the EKV relation at IC 30 comes from the relation itself, which holds n and I0 at their moderate-inversion values while PSP's pmos gm/ID falls further in strong inversion. At 200 µA on the drawn fingers (mos_tt, 27 °C, one-off runs of `operating_point.simulate`) it reads 5.6 % high at L = 5 µm, 6.9 % at 2 µm, 8.1 % at 1 µm, 8.8 % at 0.5 µm and 16.5 % at 0.13 µm. It is mostly not velocity saturation. Written as an effective IC·(1 + IC/ICcrit), the error needs ICcrit 236 at L = 5 µm and 162 at L = 1 µm, where velocity saturation alone would scale ICcrit with L² (a ratio of 25). The part that does not depend on L points to mobility reduction by the vertical field, and velocity saturation adds to it only at L = 0.13 µm. Raising |VDS| to 1.2 V lowers the error at L = 1 µm only from 7.9 to 6.6 %. The nmos gm/ID stays within 1.5 % at IC 30 from L = 0.3 µm.

The paper's relation takes Cgs = Cox·W·L·qs(2qs + 3)/(3(qs + 1)²) with qs = sqrt(IC + 0.25) − 0.5, and Cgb = Cox·W·L·(n − 1)/n·(1 − Cgs/(Cox·W·L)), on drawn L. Cox is read from toxo and epsroxo of the kit's model card, with the corner section's toxo factor applied. The relation overstates Cgs + Cgb, because PSP puts the intrinsic charge on the electrical channel, which is shorter than drawn, behind a thicker electrical oxide than toxo. We print the paper's fTi beside the table's in `make bench-sizing` and `make exploration` and judge nothing on it. The table holds only the intrinsic Cgs + Cgb, so the gate and drain capacitance that a circuit sees, with overlaps and junctions, is still taken from the model's operating point (`ovate_cells.sizing.operating_point.simulate`).

## Mismatch

`ovate_cells.sizing.mismatch` reads delvto_mm, factuo_mm, dw_mm and dl_mm from the kit's mismatch library. The kit scales delvto and factuo by the total gate area of a device, and draws W and L with fixed standard deviations of 4 nm and 2 nm.

| Model | AVT (mV·µm) | Aβ (%·µm) | σW, σL (nm) |
|---|---|---|---|
| sg13_lv_nmos | 3.9 | 0.5 | 4, 2 |
| sg13_lv_pmos | 2.2 | 0.33 | 4, 2 |

The current error of one device is σ(ΔI/I) = sqrt((gm/ID·σVT)² + σβ²), with σβ holding the factuo, dW/W and dL/L terms. A mirror output against its reference is the root-sum-square of the two devices, so a reference 1/N the size of its output is counted. A pair's offset is sqrt(2)·sqrt(σVT² + (σβ/(gm/ID))²). Note that the dL/L term is not small. At L = 2.4 µm it adds 0.08 % per device, which sets a floor for strong-inversion mirrors at short L.

The rppd mismatch follows the r3_cmc expressions of the kit (sheet resistance by 1/sqrt(W·L), width by 1/sqrt(L), length by 1/sqrt(W)). The contact heads do not vary in the kit's model, so the module reads high for short resistors.

A 40-sample fixed-seed ngspice Monte Carlo (seed 12) of a 1:1 nmos mirror at 50 µA, L = 1 µm and IC 1 gave 1.518 % against 1.381 % from the module at mos_tt and 27 °C, and 1.685 % against 1.638 % at mos_ss and −40 °C (`python -m ovate_cells.sizing.bench` on the working tree of commit b75f505).

## npn13G2

`ovate_cells.sizing.npn` gives gm = IC/UT as the weak-inversion limit, and VBE, β, the simulated gm and fT from its table, in log IC between table points and linearly in temperature. Each row is taken at VCB = 0 with self-heating on. The figures below are from `make bench-sizing`.

- VBE at 500 µA, Nx = 1, hbt_wcs and −40 °C is 0.910 V, as the ovate-cells architecture assumes (Headroom).
- Nx = 2 lowers VBE by 14 to 16 mV at −40 °C up to 100 µA, by 18.5 to 26 mV at 27 °C and by 22 to 30 mV at 85 °C, because the emitter resistance and self-heating scale with 1/Nx.
- The simulated gm is 0.966 of IC/UT at 10 µA and 0.467 at 1 mA (Nx = 1, hbt_typ, 27 °C), where the emitter and base resistance take over.
- fT is 12 GHz at 10 µA and 301 GHz at 1 mA (Nx = 1, hbt_typ, 27 °C).

## The paper's exploration

`make exploration` repeats the paper's worked example on sg13_lv_nmos at ID = 100 µA, mos_tt and 27 °C. It sweeps the twelve extracted lengths and IC from 0.01 to 100 (0.05 decade steps, with the eight table points added) against four targets: intrinsic gain above 40 V/V, fTi above 800 MHz, 1 % mirror mismatch and 1.5 mV pair mismatch (1σ). Gain and fTi are judged up to IC 30, the top of the extraction, and a point above it does not meet either target. The gain from the EKV gm/ID and the paper's fTi are printed as two more columns and take no part in the verdict. The operating plane is written to build/exploration/operating_plane.png. On the working tree of commit b75f505, `python -m ovate_cells.sizing.exploration` (what `make exploration` runs) prints the following.

| L (µm) | Gain > 40 | fTi > 800 MHz | Mirror < 1 % | Pair < 1.5 mV | Gain > 40, EKV gm/ID | fTi > 800 MHz, paper's relation |
|---|---|---|---|---|---|---|
| 0.13 | none | IC 0.01 to 30 | none | IC 0.01 to 0.16 | none | IC 0.028 to 100 |
| 0.5 | none | IC 0.1 to 30 | IC 0.01 to 0.079 | IC 0.01 to 2.2 | none | IC 0.40 to 100 |
| 1 | IC 0.01 to 0.20 | IC 2.2 to 30 | IC 0.01 to 1 | IC 0.01 to 8.9 | IC 0.01 to 0.16 | IC 5.6 to 100 |
| 2 | IC 0.01 to 8.9 | none | IC 0.01 to 100 | IC 0.01 to 32 | IC 0.01 to 7.1 | IC 89 to 100 |
| 3 | IC 0.01 to 28 | none | IC 0.01 to 100 | IC 0.01 to 63 | IC 0.01 to 25 | none |
| 5 | IC 0.01 to 30 | none | IC 0.01 to 100 | IC 0.01 to 100 | IC 0.01 to 30 | none |
| 10 | IC 0.01 to 30 | none | IC 0.01 to 100 | IC 0.01 to 100 | IC 0.01 to 30 | none |

No L meets all four at once, which is the paper's own result for its 0.5 µm process: short L gives the bandwidth, long L the gain and the matching. On SG13G2 the gain target is the hardest, because the nmos Early voltage is low. The three low-frequency targets are met together from L = 0.75 µm at low IC (up to IC 0.025 there), and over the whole judged span (IC 0.01 to 30) from L = 5 µm, which the tool reports as its best L. With the model's capacitance the fTi target is met from IC 0.1 at L = 0.5 µm and from IC 2.2 at L = 1 µm, where the paper's relation needs IC 0.40 and 5.6. Gain and fTi still part at every L. At L = 1 µm the gain target ends at IC 0.20 and the fTi target starts at IC 2.2.

The verdicts that moved with the new table were held to ngspice operating points of the same 100 µA device on its drawn fingers (`tests/test_exploration.py`, the verdict test). The last eight rows are the verdicts that moved when gm/ID came from the table. The two marked as expected failures are listed as such in the test.

| L (µm) | IC | Figure | Operating point | Exploration |
|---|---|---|---|---|
| 1 | 0.3 | gain | 38.5 V/V | 38.5 V/V, not met |
| 5 | 30 | gain | 46.1 V/V | 46.1 V/V, met |
| 1 | 3 | fTi | 910 MHz | 916 MHz, met |
| 0.5 | 0.1 | fTi | 866 MHz | 867 MHz, met |
| 1 | 0.2 | gain | 39.70 V/V | 39.996 V/V, not met |
| 2 | 10 | gain | 39.7 V/V | 39.8 V/V, not met |
| 3 | 30 | gain | 39.7 V/V | 39.8 V/V, not met |
| 0.3 | 0.025 | fTi | 804 MHz | 800.4 MHz, met |
| 0.75 | 0.022 | gain | 40.08 V/V | 40.13 V/V, met |
| 0.75 | 0.025 | gain | 39.98 V/V | 40.01 V/V, met (expected failure) |
| 1 | 0.18 | gain | 40.01 V/V | 40.33 V/V, met |
| 1 | 0.1995 | gain | 39.71 V/V | 40.00 V/V, met (expected failure) |
| 2 | 7.9 | gain | 40.09 V/V | 40.32 V/V, met |
| 2 | 8.9 | gain | 40.02 V/V | 40.09 V/V, met |
| 3 | 28 | gain | 40.18 V/V | 40.10 V/V, met |

At L = 0.5 and 1 µm the fTi boundary lies within one IC step of where an operating point crosses 800 MHz. With the table's gm/ID the gain boundaries at L = 0.75 to 3 µm moved up by one or two IC steps. At L = 2 and 3 µm they now end in the step where an operating point crosses 40 V/V, where the EKV gm/ID ended two steps (L = 2 µm) and one step (L = 3 µm) lower. At L = 0.75 and 1 µm they end one step above the crossing, at IC 0.025 and 0.20. There gm/ID lies within 0.13 % of the operating point, and the excess comes from VA between the table points, which reads 0.09 % high at L = 0.75 µm and 0.85 % high at L = 1 µm. The EKV gm/ID read 0.6 and 1.2 % low at these two points and hid that error. The other verdicts that moved are the fTi target at L = 0.3 µm, which now starts at IC 0.025, the mirror target at L = 0.5 µm, which now ends at IC 0.079, and the pair target at L = 0.2 µm, which now ends at IC 0.40.

## The VCO's sizing

`design/vco/sizing.csv` lists every device of the VCO's core and tail chain. Each MOS row gives its current, L and IC at the mismatch point (mos_ss, −40 °C, VCTRL = 0.2 V, Itot 306 µA with the Ix cap at 0.58 Itot, so the main tail carries 128.5 µA), and a reference takes whole fingers of its tail's unit, so the ratio is exact in fingers. The main tail is the narrow one of the VCO note's main-tail trade, and the latch and buffer tails are sized for headroom, line capacitance and area (VCO note, Latch and buffer tails). `make vco-sizing` on commit 89a37dd prints the following.

| Device | Count | ID (µA) | L (µm) | IC | W (fingers × µm) | Gate area (µm²) |
|---|---|---|---|---|---|---|
| main_tail | 4 | 128.5 | 3.2 | 3.30 | 182.8 (20 × 9.14) | 585 |
| main_ref | 1 | 64.25 | 3.2 | 3.30 | 91.4 (10 × 9.14) | 292 |
| latch_tail | 4 | 177.5 | 1.3 | 1.38 | 257.3 (32 × 8.04) | 334 |
| latch_ref | 1 | 22.2 | 1.3 | 1.38 | 32.2 (4 × 8.04) | 42 |
| buffer_tail | 1 | 225 | 1.3 | 1.50 | 298.2 (32 × 9.32) | 388 |
| buffer_ref | 1 | 28.1 | 1.3 | 1.50 | 37.3 (4 × 9.32) | 48 |
| itot_mirror (pmos) | 2 | 153 | 3.2 | 40 | 87.9 (9 × 9.77) | 281 |
| ix_mirror | 2 | 96.5 | 10 | 40 | 35.0 (4 × 8.76) | 350 |

The main tail's mismatch at the mismatch row's point splits as follows, with the Im = Itot − Ix subtraction multiplying the Itot reference's error by 1/0.42 and the Ix reference's by 0.58/0.42.

| Contributor | σ | Factor | In Im |
|---|---|---|---|
| main tail against its reference (1:2) | 0.499 % | 1 | 0.499 % |
| Itot reference mirror (pmos, strong inversion) | 0.145 % | 2.38 | 0.345 % |
| Ix reference mirror (nmos, strong inversion) | 0.191 % | 1.38 | 0.264 % |
| Root-sum-square | | | 0.661 % |

That leaves 0.45 % of the 0.8 % budget for RREF, the core reference and the V-to-I, which an rppd RREF of about 15 µm² at 2 µm width meets on its own. A 40-sample Monte Carlo of the main tail against its reference at mos_ss and −40 °C gave 0.531 % (mean +0.04 %) against the module's 0.499 %. Drawn as above, the tail pair reads between 0.499 % (mos_ss) and 0.514 % (mos_ff) over the five sections at −40 °C. The latch tail at the Ix cap reads 1.532 % with its reference and the Ix mirror, which no row holds.

The nmos Ix mirror cannot reach 0.15 % within L = 10 µm in strong inversion. The 0.191 % it reaches still closes the budget, but the VCO study should show whether a steering V-to-I that makes Im directly is worth its current.

| Line | Ratio | Gate area | Line capacitance, −40 / 85 °C | τ on the reference alone, −40 / 85 °C | Follower for 24 ns |
|---|---|---|---|---|---|
| main | 1:2 | 2632 µm² | 16.3 / 15.9 pF | 14 / 21 ns | 0.68 mS, 27 µA at gm/ID 25 |
| latch | 1:8 | 1380 µm² | 7.0 / 6.8 pF | 14 / 20 ns | 0.29 mS, 12 µA |
| buffer | 1:8 | 436 µm² | 2.28 / 2.20 pF | 4 / 5 ns | 0.09 mS, 4 µA |

The line capacitance is the model's gate capacitance (cgg and both overlaps) at mos_ss. A transient of a 1 % step in the main reference current, with the four main tails on the line, holds the 63 % settling time to C/gm of the reference within 25 % (`tests/test_vco_tails.py`, the line time-constant test), and an AC run of the main tail's drain holds the operating point's drain capacitance within 15 %. The main tail's drain carries 116 fF (40 fF junction and 76 fF gate-drain overlap at VDS = 0.17 V, mos_ss, −40 °C, and the same within 1 fF at 85 °C and at mos_tt).

With every tail gate at 0 V at mos_ff and 85 °C, the off devices leak 28.2 µA at VDS = 0.75 V in ngspice (26.1 µA from the table at 0.6 V), 14.7 µA of it in the four latch tails, whose shorter L raises their W/L. That is fourteen times the 2 µA limit, so the stacked cut-off device under each tail group is required and not a refinement. Its leakage at ff_hot must be shown before the power-down budget of 0.5 µA can be believed.

## Speed

`make bench-sizing` times 10,000 sizing queries over both models, five sections and three temperatures at 2.38 s (238 µs each), against 130 ms for one ngspice operating point with its bias search, so one operating point costs as much as about 550 queries (on commit f088e3a).

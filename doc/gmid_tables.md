# gm/ID tables

The sizing steps read the operating point of every transistor from gm/ID
tables that domgm builds itself with ngspice. There is one table per device,
section of cornerMOSlv.lib and temperature, 30 in all. Each is made of one DC
sweep per length and source-bulk voltage, with VGS as the inner and VDS as the
outer sweep, of a single device of W = 10 um in two 5 um fingers (the unit
finger of every layout). Every sweep runs in its own folder with one ngspice
thread, and the sweeps run in parallel on as many processes as the machine has
cores.

## 1 Axes

The grid is given in the table below. For sg13_lv_pmos the magnitudes are
stored (VSG, VSD, VBS), so one lookup serves both devices.

| Axis        | Values                                                   |
|-------------|----------------------------------------------------------|
| device      | sg13_lv_nmos, sg13_lv_pmos                               |
| corner      | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs                   |
| temperature | -40, 27, 85 C                                            |
| L           | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5 um    |
| VGS         | 0 to 1.2 V in 10 mV steps (121 points)                   |
| VDS         | 0.01 V, then 0.05 to 1.2 V in 50 mV steps (25 points)    |
| VSB         | 0 to 0.6 V in 0.1 V steps (7 points)                     |

This gives 2,310 sweeps of 3,025 points each. Every grid length lies inside the
kit's drawn range of 0.13 to 10 um for both devices. ngspice ran every sweep
without an error, and eight sweeps at the extremes of L, corner and
temperature printed no warning either.

## 2 Quantities

Each point holds the quantities below, computed from the PSP op-vars of the
device. Widths are in um, so the per-width values scale to a device of any
number of 5 um fingers.

| Name   | Unit      | From the op-vars              |
|--------|-----------|-------------------------------|
| id_w   | A/um      | ids / W                       |
| gm_id  | 1/V       | gm / ids                      |
| gds_id | 1/V       | gds / ids                     |
| gmb_id | 1/V       | gmb / ids                     |
| vt     | V         | vth                           |
| vdsat  | V         | vdss                          |
| cgg_w  | F/um      | (cgg + cgsol + cgdol) / W     |
| cgs_w  | F/um      | (cgs + cgsol) / W             |
| cgd_w  | F/um      | (cgd + cgdol) / W             |
| cdd_w  | F/um      | (cdd + cgdol + cjd) / W       |
| css_w  | F/um      | (css + cgsol + cjs) / W       |
| cjd_w  | F/um      | cjd / W                       |
| cjs_w  | F/um      | cjs / W                       |
| ft     | Hz        | fug                           |
| sid_w  | A^2/Hz/um | sid / W                       |
| sfl_w  | A^2/Hz/um | sfl / W, at 1 Hz              |
| cdg_w  | F/um      | (cdg + cgdol) / W             |

PSP's own cgd, cdd, cgs, css and cdg are intrinsic only, so the overlap and
junction parts are added as shown. cdg_w is the drain's charge response to the
gate. In saturation it is far above cgd_w (0.76 pF against 3 fF intrinsic for
a 30-finger sg13_lv_nmos at L = 2 um), and the sizing model needs it for the
right-half-plane zero near gm/cdg. The junction areas are those of a two-finger device,
whose drain is shared, so cjd_w and cjs_w differ for an odd finger count. PSP
has no ft op-var, and fug equals gm / (2 pi cgg_w W) with both overlaps.

## 3 Storage and rebuild

The tables are float32 arrays (quantity, L, VSB, VDS, VGS) in
`${XDG_CACHE_HOME:-$HOME/.cache}/domgm/<key>/`, one `.npy` file per device,
corner and temperature, with a `manifest.json` holding the grid, the model
digests and the build figures. They take 454 MB. The key is the SHA-256 of the
contents of cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and
psp103.osdi, the sweep definition, the deck, the source of
domgm/gmid/build.py and the domgm version. A changed model file or build step
therefore gives a new key and a full rebuild, and an unchanged kit reuses the
tables.

A build is written into a hidden folder beside the key and renamed only when
every sweep has passed, so a partial table is never read. A sweep fails the
build, with the sweep named, when ngspice exits non-zero, when its log holds
an "Error" line, when its output lacks a requested op-var or a grid point, or
when a value is not finite. A missing model file fails with the file named.

## 4 Lookup

`domgm.gmid.load(device, corner, temperature)` returns the table of the
current model files, and fails when it has not been built. `Table.at(L, vgs,
vds, vsb)` interpolates linearly in VGS, VDS and VSB at a grid length.
`Table.by_gmid(gm_id, L, vds, vsb)` finds the VGS above the gm/ID peak where
gm/ID equals the target, and returns every quantity there. A request off the
grid in L, or outside it in VGS, VDS, VSB or gm/ID, raises `TableError` naming
the axis and its range. There is no extrapolation.

## 5 Accuracy

Table points were compared with a direct ngspice .op of the same device, as
listed below (tests/test_gmid_tables.py). The diode cases use one 5 um finger
against the two-finger table.

| Case             | Device | Corner   | L um | VGS V | VDS V | VSB V | ID %   | gm %   | gds %   |
|------------------|--------|----------|------|-------|-------|-------|--------|--------|---------|
| tt, VSB 0.3 V    | nmos   | tt 27 C  | 0.5  | 0.555 | 0.6   | 0.3   | +0.04  | +0.06  | +0.07   |
| tt, VSB 0.3 V    | pmos   | tt 27 C  | 0.5  | 0.645 | 0.6   | 0.3   | +0.04  | +0.07  | +0.05   |
| ss cold          | nmos   | ss -40 C | 1    | 0.655 | 0.475 | 0.15  | +0.09  | +0.11  | +0.35   |
| ss cold          | pmos   | ss -40 C | 0.75 | 0.705 | 0.525 | 0.35  | +0.24  | +0.33  | +0.71   |
| bias diode       | pmos   | tt 27 C  | 0.75 | 0.6   | 0.6   | 0     | 0.00   | 0.00   | 0.00    |
| bias diode, cold | pmos   | ss -40 C | 0.75 | 0.755 | 0.755 | 0     | +0.02  | +0.04  | +0.11   |
| knee, short      | nmos   | tt 27 C  | 0.13 | 0.555 | 0.125 | 0     | -0.89  | -1.37  | +11.43  |

Interpolation in VGS and VSB stays well inside 1 %. The 50 mV VDS step is too
coarse at the knee of a short device, where gds between grid points reads
11 % high at L = 0.13 um and VDS = 0.125 V, and 80 % high at L = 0.5 um and
VDS = 0.03 V. Bias points below about 0.2 V of VDS should be read at a grid
VDS.

## 6 Build time

The tables are built or reused with:

    python3 -m domgm tables

The command prints the key, the number of sweeps, the time taken and the ideal
parallel time (sweeps x mean sweep time / processes), with a progress line
while it runs. The figures below come from one run of `make tables` in a
clean copy of the tree, with an empty HOME, on an 8-core machine on
2026-12-21.

| Figure                | Value     |
|-----------------------|-----------|
| sweeps                | 2,310     |
| processes             | 8         |
| build time            | 101.1 s   |
| mean sweep time       | 0.344 s   |
| ideal parallel time   | 99.4 s    |
| build / ideal         | 1.02      |

The CI run of commit a0c4dd9 (`bash .ci/run` in a fresh clone with an empty
HOME, same machine) printed 101.6 s against an ideal of 100.0 s, a ratio of
1.02. Three whole-process timings of `python3 -m domgm tables` from an empty
cache gave 101.2, 105.8 and 106.1 s of wall time (median 105.8 s) and a median
of 803 s of CPU time, with at most 896 MiB in one process.

The mean sweep time is measured inside the parallel run, so the ratio shows
the scheduling overhead only. Run alone on one process, 44 sweeps at tt 27 C
took 0.32 s each on average, which puts the build at 1.09 times the ideal of an
unloaded machine.

## 7 Plots

The figures below show gm/ID against ID/W, gm/gds and fT at every length, for
mos_tt at 27 C, VDS = 0.6 V and VSB = 0. They were made with:

    python3 -m domgm.gmid.plot

![sg13_lv_nmos](gmid_sg13_lv_nmos.png)

![sg13_lv_pmos](gmid_sg13_lv_pmos.png)

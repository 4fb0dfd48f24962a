# Switch on-level

Msw's gate is pulled to vssa when its bit is on, so its source sits one V_SG(Msw) above vssa. At fs, 1.62 V and 85 °C with low resistance and the resistor factor 0.87 (crossing fs_hot_lowv) that leaves Msw 32 mV above saturation against the 100 mV of the headroom row. The mend that was tried is a lifted on-level: the drivers' nfet sources move from vssa to a rail `von`, which a small generator holds at vssa where no lift is needed and lifts at the hot fast-pfet corners. After three attempts no generator met both ends of the range, so the driver is left as it was (`xschem/khaviq_driver.sch` unchanged) and the fs_hot_lowv margin stays open.

## Required lift

The lift that Msw needs is the shortfall of its margin against the row, less the part that Ms gives up. Each millivolt of lift bought 0.84 mV of Msw margin at fs_hot_lowv. The margins without a lift, from `signoff sim crossings/khaviq_crossings.toml fullscale -D rtc=R --corner C --samples 0` (R = 0.87 hot, 1.12 cold):

| Crossing | Msw margin | Ms margin | Lift for 115 mV on Msw |
|---|---|---|---|
| fs_hot_lowv | 32.1 mV | 277.7 mV | about +100 mV |
| fs_hot_highv | 87.8 mV | 580.2 mV | about +35 mV |
| ss_hot | 102.8 mV | 185.8 mV | about +15 mV |
| sf_hot_lowv | 181.7 mV | 190.6 mV | none |
| fs_cold_lowv | 135.2 mV | 179.6 mV | none |
| sf_cold_lowv | 284.8 mV | 91.9 mV | none, and Ms must lose nothing |
| tt (attempt 1 at 300 µm, rail at 0.02 mV) | 194.0 mV | 333.6 mV | none |

Note that Ms at sf_cold_lowv is already below the row (91.9 mV) with today's driver, so the rail must sit exactly at vssa there. Between tt and fs_hot_lowv the required gate level moves by about +160 mV: V_SG(Msw) falls by 124 mV, V(iout) rises by 20 mV and Msw's vdsat rises by 22 mV (1.265 V, 0.835 V, 0.236 V at tt; 1.141 V, 0.855 V, 0.258 V at fs_hot_lowv).

## Circuit that was tried

Every attempt used the same rail and changed only the generator's offset element or its pfet replica.

| Part | Devices | Role |
|---|---|---|
| Reference branch | unit copy (res_xhigh_po 0.35 × 108 µm, pfet_01v8 16/1 on gbus) into `shift`, offset element from `shift` to `diode`, nfet_01v8 0.42/20 diode (m=3) | `shift` = V(rep)-like diode plus offset, off in power-down because gbus is at vdda |
| Replica | pfet_01v8 0.42/7.5 (m=8) from `shift` to `level`, diode-connected, fed by an nfet_01v8 0.42/20 sink mirrored from the diode | `level` = `shift` − V_SG of a low-density Msw copy, clamped at vssa by the sink's triode |
| Amplifier | pfet_01v8 pair 4/1 (on `level`) and 1/1 (on `von`), nfet_01v8 1/2 mirror, tail pfet_01v8 1/8 on gbus | drives the shunt's gate |
| Rail | nfet_01v8 60/0.5 shunt from `von` to vssa, pull-up pfet_01v8 1/8 on gbus | holds `von`, fully on where `level` clamps |

The tail and the pull-up draw 12 to 21 nA each, and the reference branch 125 nA, about 0.18 µA in all. The fullscale runs used a copy of the bench whose probe unit has its switch gate on a buffer of `swb7` instead of 0 V, so that the Msw and Ms margins see the lifted gate. The copies and their scripts are in `build/gatebias` (not kept in the project): `netlist.sh` builds the driver from `make_sch.py` with the sizes as arguments and makes the resistor-factor copies, and `fs.sh TAG CORNER...` runs `signoff sim build/gatebias/gb.toml fullscale -D rtc=R --corner C --samples 0 --out build/gatebias/runs/TAG/C`.

## Attempt 1: resistor offset

The offset element was res_xhigh_po 0.35 wide. The pfet replica followed V_SG(Msw) well (−141 mV against −124 mV from tt to fs_hot_lowv), but the resistor's drop fell by 30% at the hot crossings (the low-resistance corner and the factor 0.87), so `level` rose by only 36 mV between tt and fs_hot_lowv against the 160 mV needed.

| Offset | Corner | von | Msw | Ms | fs error |
|---|---|---|---|---|---|
| 300 µm | tt | 0.02 mV | 194.0 mV | 333.6 mV | −0.03% |
| 300 µm | fs_hot_lowv | 22.8 mV | 51.3 mV | 259.5 mV | −0.05% |
| 500 µm | tt | 31.3 mV | 220.6 mV | 307.5 mV | −0.08% |
| 500 µm | fs_hot_lowv | 72.0 mV | 92.6 mV | 219.7 mV | −0.16% |
| 500 µm | fs_hot_highv | 46.3 mV | 127.4 mV | 542.0 mV | −0.05% |
| 540 µm | tt | 46.0 mV | 233.1 mV | 295.3 mV | −0.10% |
| 540 µm | fs_hot_lowv | 98.4 mV | 114.7 mV | 198.2 mV | −0.22% |
| 540 µm | fs_hot_highv | 69.0 mV | 146.6 mV | 523.1 mV | −0.09% |

With 540 µm the fs_hot_lowv margin is mended, but the rail is lifted by 46 mV at tt, where the shunt then runs in weak inversion and can't hold the rail against the 180 µA edge of seven gates. The ss_hot operating point did not converge with this driver (stopped with "timestep too small" in one run, and had no result after more than ten minutes in another), so the attempt was stopped there and the dac bench was not run on it.

## Attempt 2: lvt replica

The replica was a pfet_01v8_lvt 0.42/7.5 (m=8) with a 20 µm resistor as offset. Its V_SG fell by 262 mV from tt to fs_hot_lowv, twice as much as Msw's.

| Corner | von | Msw | Ms | fs error |
|---|---|---|---|---|
| tt | 25.6 mV | 215.8 mV | 312.3 mV | −0.07% |
| fs_hot_lowv | 300.9 mV | 284.4 mV | 33.5 mV | −0.95% |

The rail overshoots at fs_hot_lowv and takes Ms below the row. An earlier run of the same generator with res_xhigh_po in the tail and pull-up sources stopped on a false operating point of −1316 V inside the pull-up's resistor, so those two sources were made plain pfets on gbus for the other runs.

## Attempt 3: lvt nfet offset

The offset element was a diode-connected nfet_01v8_lvt, whose drop stays nearly flat (0.634 V at tt and 0.645 V at fs_hot_lowv at 0.42/4).

| Offset, replica | Corner | von | Msw | Ms | fs error |
|---|---|---|---|---|---|
| 0.42/4, m=8 | tt | 279.4 mV | 430.5 mV | 101.9 mV | −0.62% |
| 0.42/4, m=8 | fs_hot_lowv | 510.3 mV | 484.7 mV | −97.7 mV | −20.2% |
| 5/0.5 m=10, m=1 | tt | 5.0 mV | 198.2 mV | 329.5 mV | −0.03% |
| 5/0.5 m=10, m=1 | fs_hot_lowv | 67.7 mV | 89.0 mV | 223.2 mV | −0.14% |

The narrow device gives far too much offset. The wide one runs in weak inversion, where its drop falls by 38 mV from tt to fs_hot_lowv, so the generator reaches only 68 mV of lift at fs_hot_lowv while it is already just off the clamp at tt.

## Analysis

The lift has to rise by about 160 mV from tt to fs_hot_lowv and be zero at tt, ss_cold, ff_hot and every cold crossing. A low-density copy of Msw tracks its threshold, so the generator needs an offset of about 0.3 V that stays flat or rises slightly with temperature, while every offset tried here falls at the hot crossings (the resistor with its corner and factor, the weakly inverted lvt nfet) or is three times too large (the lvt nfet in moderate inversion). A PTAT offset (stacked nfet pairs at different densities) or a resistor ratio driven from a flat voltage could close the gap, but each needs several more devices and currents, which were not tried.

A second limit stands even with a correct offset. Where the rail is lifted, the shunt carries only the pull-up's tens of nanoamperes, so at a code step that turns seven bits on, their 4.5 pF gates falling through 63 kΩ lift the rail by roughly n·V_T·ln(180 µA/20 nA), about 0.25 V, for a couple of microseconds, and every gate already on follows. Where the shunt is fully on, the 60/0.5 nfet keeps that to about 20 mV. The dac bench at the lifted crossings was not run.

The replica's own switches keep their gates on vssa (`xreplica` in the drawn array), so with the rail lifted each array unit reads against a replica whose Msw sits lower. The fs error at fs_hot_lowv moved from +0.0004% with today's driver to −0.22% with attempt 1 at 540 µm, which includes that term.

## Test bench copy

`benches/fullscale.sp` gives its probe unit a switch gate of 0 V, so it can't show a lifted on-level. Any later mend needs the probe's gate on a buffer of an on bit's gate (for example `xcore.xloop.swb7` at code 255), as in the copy used here.

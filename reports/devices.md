# Release 1, part 1: the m=8 proofs

## 1. The structures

Each proof is one device of eight fingers, W = 0.42 um and L = 0.15 um, at a finger pitch of 0.46 um
(one site), drawn once as one row of eight fingers (1x8) and once as two rows of four (2x4). NM8_1X8
and NM8_2X4 are `sky130_fd_pr__nfet_01v8`, PM8_1X8 and PM8_2X4 `sky130_fd_pr__pfet_01v8`. Each carries
its own tap column and labels D, G, S and B on met1 in its top cell. `make layout` generates them from
spec/template.toml, and gdstk writes the GDS in place of laygo2's gdspy writer
(toss/export/gds.py).

The rows end in drain columns (D-S-...-D). Magic's extraction puts about 430 ohm between each met1
strap and each finger, most of it licon1 on diffusion, so a source column shared by two fingers drops
twice the voltage of an end column that serves one. With drain ends every source column serves two
fingers in both drawings, and only the drain side, which moves a saturated current far less, differs.
The first drawing ended its rows in source columns, where 2x4 has four single-finger source columns
and 1x8 two, and it failed both rows: `n_mismatch_pct` 1.05 % at tt and 1.31 % at ff,
`p_mismatch_pct` 1.25 % to 1.82 % (signoff run of 2026-12-19 on that drawing, which was never
committed).

## 2. Sign-off

The runs of 2026-12-19 with signoff 1.6c were made on the drawings of commit f0ed89d. The drawings
have not changed since: the GDS of later commits was rebuilt and compared with f0ed89d's, polygon by
polygon and label by label.

`signoff run signoff/devices.toml` ends SIGNOFF OPEN. Its checks gave the results below.

| check | result |
|---|---|
| drc | pass for all four structures |
| lvs | pass, "1 devices and 4 ports match" for each (the eight fingers merged as one device of m = 8) |
| pex | pass, parasitics `rc` |
| spec | `nm8_equal` and `pm8_equal` pass at the three corners |
| faults | the four locked `contact_removed_*` faults pass (each structure fails LVS in the patched copy) |
| open | `abba_systematic`, `abba_sigma` and the goal `abba_offset_ratio` (the ABBA pairs are not built yet) |

The drain currents of `signoff sim signoff/devices.toml m8 --corner C`, on the extracted netlists with
wire resistance, are given in the table below. The limit of both rows is 1 %.

| corner | NM8_1X8 (uA) | NM8_2X4 (uA) | `n_mismatch_pct` | PM8_1X8 (uA) | PM8_2X4 (uA) | `p_mismatch_pct` |
|---|---|---|---|---|---|---|
| `tt_025C_1v80` | 1329.1 | 1330.2 | 0.090 | 521.84 | 522.60 | 0.145 |
| `ss_100C_1v60` | 734.19 | 734.65 | 0.063 | 339.56 | 339.88 | 0.093 |
| `ff_n40C_1v95` | 2050.5 | 2053.6 | 0.151 | 730.69 | 732.24 | 0.212 |

## 3. Hand check

One kit nfet_01v8 finger (W = 0.42, L = 0.15) at vgs = vds = 1.8 V, tt, 25 C, gives 185.374 uA, so
eight of them give 1483.0 uA. That equals the schematic netlist's figure, and the extracted NM8_1X8
gives 1329.1 uA, 10.4 % lower because of the extracted wiring. tests/test_m8_hand.py bounds the ratio
to -15 % ... +1 %, which catches a halved or doubled current.

## 4. CI time

The times of `.ci/run` on a clean clone with an empty HOME, pinned with `taskset -c 0,1`, are given
in the table below. Every run ended SIGNOFF OPEN with only the ABBA items open. From 131639b on,
`.ci/run` prints these times itself, the `signoff run` of devices.toml taking 37 s of the 80 s.

| date | commit | wall | CPU |
|---|---|---|---|
| 2026-12-19 | f0ed89d | 52 s | 65 s user, 8 s system |
| 2026-12-19 | 7c068fc (tap-column check, probe tests) | 57 s | 70 s user, 8 s system |
| 2026-12-19 | 131639b (house style, netlisting trace test) | 80 s | 101 s user, 11 s system |

The lock check is N/A in a clone, which has no ../shared/lock beside it.

## 5. Not covered here

The ABBA pairs, their bench, the DR16 planted case and the black-box netgen demonstration are
reported in "Release 1, part 2: the ABBA pairs".

# Release 1, part 2: the ABBA pairs

## 1. The structures

NPAIR_ABBA and PPAIR_ABBA each hold two devices A and B of `sky130_fd_pr__nfet_01v8` or
`sky130_fd_pr__pfet_01v8` with a common source. Each device is four fingers of W = 0.42 um and
L = 0.15 um (m = 4), the size of a latch device of PUFCC_X1, drawn as two units of two fingers
(S-D-S). The ports are DA, GA, DB, GB, S and B.

The fingers are placed in two diffusion islands that are mirror images, as listed below (d is a
dummy finger whose gate, source and drain are all on S).

| island | fingers | S/D columns |
|---|---|---|
| left | d A A B B d | S S DA S DB S S |
| right | d B B A A d | S S DB S DA S S |

Every column that two units share is a source, so A and B never share a drain column (design review
DR10). Each device has one source column in each island that serves a single active finger, next to a
dummy, and two columns that serve two. The dummies are contacted under the diffusion onto the source
strap, and each device's gates are contacted above it. Gate straps and drain straps are nested about
the centre (B inside in met1 and met2, A outside a band higher), so that no wire of one device crosses
a wire of the other. The source strap is met1 under the diffusion, and the labels stand at the centre
of each strap. Each pair carries its own tap column on the right.

## 2. Why two islands

The first drawing placed all twelve fingers in one row of shared diffusion, d A A B B d d B B A A d,
and missed the 0.1 % limit of `abba_systematic` (signoff sim of 2026-12-19 on that drawing, which was
never committed). Its figures at the three corners are given in the table below.

| corner | NPAIR `mismatch_pct` | PPAIR `mismatch_pct` |
|---|---|---|
| `tt_025C_1v80` | -0.119 % | -0.091 % |
| `ss_100C_1v60` | -0.039 % | -0.059 % |
| `ff_n40C_1v95` | -0.216 % | -0.131 % |

An operating point of the extracted NPAIR_ABBA showed the cause. Magic's network puts 194 ohm
between the node of each source column and the strap, and 44 ohm from that node to each finger beside
it. It also joins the two terminals of a shorted dummy into one node, except for the leftmost dummy of
a diffusion region, as the device lines of both drawings' extractions show. That node links a single-served
source column to the dummy's outer contact. In the shared row it linked A's right end column and both
of B's middle columns but not A's left end column, and A's sources sat 0.11 mV higher on average than
B's. With the diffusion broken between the two B units, each island has its own leftmost dummy, so
each device gets one linked and one unlinked single-served column.

## 3. Figures

The pairs pass drc, lvs ("2 devices and 6 ports match" for each) and pex in `signoff run
signoff/devices.toml`, which ends SIGNOFF PASS on 2026-12-19. The bench `benches/abba.sp` biases both
pairs at |vgs| = |vds| = vdd/2, where a latch of these devices decides. It prints each pair's signed
mismatch, 100 x (Ia / Ib - 1), and as `mismatch_pct` the signed figure of the worse pair. The drain
currents and mismatch with mismatch off, from `signoff sim signoff/devices.toml abba --corner C` on
the extracted netlists with wire resistance, are given in the table below.

| corner | NPAIR Ia (uA) | NPAIR Ib (uA) | `n_mismatch_pct` | PPAIR Ia (uA) | PPAIR Ib (uA) | `p_mismatch_pct` |
|---|---|---|---|---|---|---|
| `tt_025C_1v80` | 49.239 | 49.244 | -0.0097 | 14.627 | 14.627 | -0.0026 |
| `ss_100C_1v60` | 10.974 | 10.974 | -0.0032 | 9.3197 | 9.3199 | -0.0017 |
| `ff_n40C_1v95` | 127.43 | 127.45 | -0.0183 | 23.219 | 23.219 | -0.0039 |

The rows and the goal of the locked specification gave the figures below in the same run.

| item | figure | limit |
|---|---|---|
| `abba_systematic` | 0.0183 % at `ff_n40C_1v95` | at most 0.1 % |
| `abba_sigma` | 29.9 %, 50 samples at `tt_025C_1v80` | at least 0.01 % |
| `abba_offset_ratio` | 0.00061 | at most 0.1 |

The sigma of the worse pair's signed figure is larger than either pair's own. `signoff sim ... abba
--samples 50` at `tt_025C_1v80` gave a sigma of 29.3 % for NPAIR and 13.5 % for PPAIR, so each pair's
own ratio is 0.00033 and 0.00019.

The areas from lvs are 14.248 um2 for NPAIR_ABBA and 14.445 um2 for PPAIR_ABBA, tap column included.

## 4. The row sees the wiring (DR16)

The planted case `tests/faults/abba_one_sided_source.patch` takes the source column of A's outer
finger in the left island off met1 and joins it to the strap through li1. tests/test_abba_wiring.py
applies it to a copy of the project and requires `n_mismatch_pct` to fall by at least 0.05 points.
The shifts measured with `signoff sim` on 2026-12-19 are given in the table below.

| corner | NPAIR drawn | NPAIR planted | PPAIR drawn | PPAIR planted |
|---|---|---|---|---|
| `tt_025C_1v80` | -0.0097 % | -0.1124 % | -0.0026 % | -0.0300 % |
| `ss_100C_1v60` | -0.0032 % | -0.0372 % | -0.0017 % | -0.0197 % |
| `ff_n40C_1v95` | -0.0183 % | -0.2044 % | -0.0039 % | -0.0437 % |

A loses current, as a more resistive source must make it, and `abs_mismatch_pct` rises past the
0.1 % limit at tt and ff.

## 5. Faults and netgen

The project's faults `contact_removed_npair_abba` and `contact_removed_ppair_abba` apply the contact
fault of the m=8 proofs to the pairs, which removes the licon1 of the source column of A's outer
finger in the left island. Both are caught by lvs (4 devices in the layout against 2 in the schematic).

tests/test_netgen_blackbox.py runs netgen on the six proof structures, with the netlists of `signoff
extract` and the schematic netlists. Wire resistors are shorted, wire capacitors, the substrate tie
and the shorted dummies are dropped, and the same netlist goes to both runs. The verdicts are given in
the table below.

| structure | without a setup file | with `sky130A_setup.tcl` |
|---|---|---|
| NM8_1X8, NM8_2X4, PM8_1X8, PM8_2X4 | "Top level cell failed pin matching.", 2 devices against 1 | "Circuits match uniquely." |
| NPAIR_ABBA, PPAIR_ABBA | "Top level cell failed pin matching.", 4 devices against 2 | "Circuits match uniquely." |

Without the setup file netgen merges parallel fingers but does not swap source and drain, so fingers
drawn in the other direction stay separate devices. No structure matches in black-box mode.

## 6. Run time

`signoff run signoff/devices.toml` took 29 s wall and 143 s of user CPU time on 8 cores
(2026-12-19), the six faults taking 23 s of the wall time. `.ci/run` on a clean clone of b5a656e with
an empty HOME, pinned with `taskset -c 0,1`, took 143 s wall and 221 s of CPU time (197 s user,
24 s system), of which the `signoff run` of devices.toml took 64 s wall.

# Crossings

The five sign-off corners pair each process with the supply and temperature that stress it most.
The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the other pairings, called
crossings here. Each block's shortest bench was run once at each crossing, outside CI. The
crossings are no row of any configuration, and CI never runs them.

## The crossings

| Crossing | Process | VDD, V | Temperature, C | res, cap | Configuration and arguments |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high | `signoff/jiaport.toml --corner ss --at temp=85` |
| ff_low | ff | 1.62 | 85 | low | `signoff/jiaport.toml --corner ff --at vdd=1.62` |
| ff_cold | ff | 1.98 | -40 | low | `signoff/jiaport.toml --corner ff --at temp=-40` |
| sf_cold | sf | 1.62 | -40 | typical | `signoff/jiaport.toml --corner sf --at temp=-40` |
| fs_hot | fs | 1.98 | 85 | typical | `signoff/jiaport.toml --corner fs --at temp=85 --at vdd=1.98` |
| ff_rc_high | ff | 1.98 | 85 | high | `build/crossings/jiaport_rc.toml --corner ff_rc_high` |
| ss_rc_low | ss | 1.62 | -40 | low | `build/crossings/jiaport_rc.toml --corner ss_rc_low` |

Every figure below comes from one run of

    signoff sim -j 1 --samples 0 CONFIG BENCH ARGS --out build/crossings/CROSSING/BENCH

with CONFIG and ARGS from the table above. The `sense` bench runs on `signoff/col_periph.toml`
(or `build/crossings/col_periph_rc.toml`) and `cell_write` on `signoff/column_mismatch.toml` (or
`build/crossings/column_mismatch_rc.toml`) in place of the jiaport configuration. `--at` takes one
condition, so give it once for each. `--samples 0` leaves out the mismatch rows on `snm` and
`cell_write`, so each of them is one run without mismatch.

`make crossings` runs all 56 in this order, one at a time (about 46 CPU-minutes, 36 of them in the
read bench). It does not stop at a failed run and exits non-zero if any run failed or missed a row.

signoff takes res and cap only from a `[[corner]]` entry, so the two passive crossings need
configurations of their own. `scripts/crossings_config.py` types them out under `build/crossings/`
from `signoff/jiaport.toml`, `signoff/col_periph.toml` and `signoff/column_mismatch.toml`. Each
has no include and no rows. It
takes kind, kit and the models note from the limits file, and the `[spice]` options, cells and
benches as they stand. The ss and ff corners are copied with res and cap swapped, and renamed.
`col_periph_rc.toml` also keeps tt, which kind analog requires and which is not run. Never place
these files in `signoff/`, because CI runs every configuration there.

## Results

Figures from the schematics, with the column periphery extracted (capacitance) in `sense`, `read`
and `cell_write`, run on commit a207ec0 (the sa_loop and leakage rows on e686cf9). Later commits
redrew the column periphery (its bitline and amplifier wiring within 1 fF of these) and widened the
equalizer to W 1.5; the crossings were not run again on them. The `sense` figure is the read of 1, since the read of 0 prints 0. Misses are in
bold.

| Figure (bench) | Limit | ss_hot | ff_low | ff_cold | sf_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| rsnm_mv (snm) | at least 120 | 390.2 | 323.3 | 417.5 | 338.3 | 443.7 | 339.8 | 412.5 |
| t_write_ns (cell_write) | at most 2 | 1.713 | 1.263 | 1.133 | **2.343** | 0.593 | 1.083 | **2.113** |
| margin_mv (sa_icmr) | at least 0 | 44.5 | 6.1 | 335.1 | 118.3 | 1.5 | 7.9 | 57.4 |
| window_margin_mv (sa_icmr) | at least 0 | 178.4 | 324.0 | 451.2 | 163.9 | 504.2 | 725.8 | 14.4 |
| t_settle_ns (sa_startup) | at most 1000 | 579 | 500 | 308 | 375 | 500 | 605 | 319 |
| phase_margin_deg (sa_loop) | at least 45 | 76.1 | 80.6 | 78.8 | 76.8 | 78.0 | 77.5 | 80.1 |
| i_array_ua (leakage) | at most 5 | 0.0100 | 0.134 | 0.0062 | 0.0038 | 0.364 | 0.183 | 0.0037 |
| sae_to_out_ns (sense, extracted) | at most 1.0 | **1.052** | 0.769 | 0.600 | 0.896 | 0.724 | **1.017** | 0.804 |
| t_access_ns (read) | at most 5 | 3.438 | 2.790 | **none** | **none** | 3.367 | 2.348 | 4.071 |
| split_mv (read) | at least 120 | 201.8 | 183.0 | **none** | **none** | 205.8 | 209.6 | 246.7 |
| eq_mv (read) | at most 10 | **11.68** | 9.17 | **none** | **none** | 9.51 | 8.15 | **11.55** |
| capture_margin_ns (read) | at least 0 | 0.806 | 0.435 | **none** | **none** | 0.266 | 0.187 | 0.570 |
| VBN at the read's start, V (read, initial conditions) | | 0.763 (ss) | 0.627 (sf) | 0.660 (ff) | 0.627 (sf) | 0.660 (ff) | 0.660 (ff) | 0.763 (ss) |
| VBN settled, V (sa_startup, vbn_v) | | 0.675 | 0.658 | 0.747 | 0.717 | 0.705 | 0.639 | 0.779 |
| Bias within 1% of settled, ns after the read's start | | 462 | 19 | 417 | 505 | 286 | 282 | 74 |

The read bench starts with the sense bias at the initial conditions of `benches/gen/bias.ic.spice`,
which picks one of the corners' values by the supply and the NMOS threshold shift. At a crossing
these are a nearby corner's values (named in brackets above), not the crossing's own. The bias
does not settle in the first tens of ns. From those values VBN reaches 1% of its settled level 19
to 505 ns after the start, while the bench's reads fall between 40 and 153 ns. Every read figure
except ff_low's is therefore taken on a bias still moving. At ss_hot and ff_rc_high VBN starts
high, which gives the tails more current than they will have, so those figures can be optimistic.
sa_icmr chooses its SAE high time by the same rule, so at a crossing it uses the nearby corner's
value.

The settling times come from `settle_from` and `bias_nodes` in `scripts/bias_sizing.py` (sa_bias
with 16 idle amplifiers, VDD on from time 0, the bias's nodes at the bench's values, 2 us), called
from a short script outside the project at each crossing.

### The hot crossings with the write driver's lvt pull-downs

Commit 3a6d37c holds idle bitlines under VDD by the leakage of the write driver's pull-downs, and
sa_icmr then includes the write driver. The benches whose figures depend on the idle level were
run again at the hot crossings on that commit (runs xicmr_CROSSING and xcps_CROSSING, the
command above with `--out` in a scratch folder). The standby bench's reads from the idle level
ran at 1.98 V and 85 C on tt, ss, sf and fs devices (`make idle-crossings`; run sb_rest1 on the
same netlists): every bit reads right, with the slowest access 2.121, 2.499, 2.253 and 2.130 ns,
from idle levels of 1.720, 1.703, 1.729 and 1.706 V.

| Figure (bench) | Limit | ss_hot | ff_low | fs_hot | ff_rc_high |
|---|---|---|---|---|---|
| v_idle_v (sa_icmr) | | 1.364 | 1.378 | 1.706 | 1.707 |
| margin_mv (sa_icmr) | at least 0 | 254.5 | 241.7 | 274.4 | 273.0 |
| resolve_margin_mv (sa_icmr) | at least 0 | 256.2 | 241.7 | 269.4 | 84.9 |
| window_margin_mv (sa_icmr) | at least 0 | 67.8 | 234.2 | 406.2 | 596.7 |
| sae_to_out_ns (sense, extracted) | at most 1.0 | 0.903 | | | 0.923 |

## Misses and benches that stopped

- **cell_write** gives 2.343 ns at sf_cold and 2.113 ns at ss_rc_low (at most 2). Run at the plain
  corners for comparison, it gives 2.113 ns at ss and 1.843 ns at sf, so the ss figure misses
  at the sign-off corner too, and the passives do not change it.
- **sense** gave 1.052 ns at ss_hot and 1.017 ns at ff_rc_high (at most 1.0). It missed at ss
  already (1.038 ns). The bench starts from the lines' idle level, and on commit 3a6d37c, whose
  write drivers hold that level lower, it gives 0.903 and 0.923 ns (below).
- **read, eq_mv** gives 11.68 mV at ss_hot and 11.55 mV at ss_rc_low (at most 10). The read bench at
  ss itself (`signoff sim -j 1 --samples 0 signoff/jiaport.toml read --corner ss`) gives 11.56 mV,
  with t_access_ns 4.190, split_mv 246.7 and capture_margin_ns 0.546.
- **read at ff_cold and sf_cold** gives no figure. Its post script stops at the first read
  (`no rise through 1.78 between 4.079e-08 and 4.474e-08 s` at ff_cold, `through 1.46 between
  4.142e-08 and 4.878e-08 s` at sf_cold): the sense outputs do not reach 90% of VDD while SAE is
  high. At ff_cold the outputs take about 3.8 ns from SAE in the first read, and DOUT comes 3.9 to
  5.9 ns after the clock in the ten reads before the reset, then 2.8 and 3.0 ns at 152 ns. At
  sf_cold SAE stays high for 7 ns or more, only the first two of those ten reads bring DOUT to 1
  (8.7 ns after the clock), and the two reads at 152 ns take 5.6 and 5.9 ns. Both crossings start
  VBN about 90 mV under its settled level (table above).
- **sa_loop and leakage** gave no figure at any crossing on commit a207ec0, nor at tt: the sa_loop
  deck instantiated `sense_amp` without including it (it is no longer a listed cell), and the
  leakage deck's `array` and `row_decoder` instances lacked the replica column's ports and `kl`.
  Both decks were mended in e686cf9; the figures in the table are from the same commands run
  on e686cf9.

Two runs outside the project repeated the read at ff_cold and sf_cold from the bias's own operating
point at the crossing: copies of signoff's `run.sp` with only the bias's `.ic` values replaced (from
`bias_nodes`), run in plain ngspice and measured by `benches/read_post.py`. Neither is a project
run.

| Figure | Limit | ff_cold | sf_cold |
|---|---|---|---|
| VBN at the start, V | | 0.747 | 0.717 |
| t_access_ns | at most 5 | 2.062 | 3.486 |
| split_mv | at least 120 | 218.5 | 258.6 |
| eq_mv | at most 10 | 8.43 | **12.48** |
| capture_margin_ns | at least 0 | 0.241 | 0.644 |

With a settled bias the read path works at both crossings, and sf_cold misses only eq_mv, as ss
does.

## Run times

Each run's processor time, one ngspice thread, two runs at once at most:

| Bench | Per crossing, s | All seven, min |
|---|---|---|
| snm | 1 to 2 | 0.2 |
| cell_write | 5 to 11 | 0.9 |
| sa_icmr | 25 to 38 | 3.8 |
| sa_startup | 4 to 5 | 0.5 |
| sa_loop | 1 to 2 | 0.2 |
| leakage | 10 to 20 | 1.5 |
| sense | 26 to 38 | 3.7 |
| read (3.7 GB each) | 216 to 656 | 36.3 |

The read at ff_cold took 656 s, against about 240 s at the other crossings.

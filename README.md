# mandl

mandl is a split-control digital delay-locked loop for the strobe clock of a stacked-memory PHY,
on SKY130 at 1.8 V (5% either way, -40 to 105 °C). It takes a 200 to 400 MHz reference and
returns eight phases spaced by T/8, so that each byte lane can pick its quarter-cycle or
eighth-cycle strobe.

The reference runs down a line of eight cells, each of two current-starved inverters, between two
dummy cells. A 10-bit current DAC (4-bit binary coarse band, 63 unit sources driven by a
thermometer code) sets the starving current of every cell at once from a Vgs/R reference on
res_high_po. A bang-bang sense-amplifier flop compares P8 with P0, and a bank of eight flops
samples P1 to P8 for the UNDER/OVER false-lock decode. Every tap carries the same readers. The
logic, mandl_logic, runs on the reference divided by four: after reset and after every rise of en
it waits 32 cycles for the bias, runs a four-step binary search of the coarse band with the fine
code at mid-range, and then tracks with a 9-bit fine counter whose top six bits drive the unit
DAC. Each byte lane picks its strobe from P1 to P8 with its own mandl_mux8, an 8:1
transmission-gate multiplexer whose select may change while the clock runs.

```
ref_in -> inbuf -+-> D0 -P0- C1 -P1- C2 ... C8 -P8- D9 (dummy load)
                 |   each Pk -> outbuf k -> pk (50 fF)      bias -> dac -> vbn, vbp -> D0..D9
                 |   p0, p8 -> matched clkbufs -> pd (clk p0, data p8) -> retime -+
                 |   p0 -> clkbuf -> bank (p1..p8) -> retime x8 ------------------+-> mandl_logic -> coarse[3:0], unit[63:1] -> dac
                 +-> clkbuf -> div4 -> clk_logic ---------------------------------+        ^ hclk register port, en, rst_n
```

## Results

The delay line with its taps and dummies (mandl_line) is drawn and extracted for capacitance, and
every bench that holds it simulates the extracted netlist: the `line`, `spacing`, `dac`, `loop`,
`model`, `agree`, `budget` and `mux` benches. The other blocks are schematics (xschem netlists with junction areas
and estimated wire loads), and the model is fitted at each corner to those blocks and the
extracted line. Unless a line says otherwise, the figures are from the fresh-clone CI run of
commit ac084cb (`bash .ci/run`, which runs `signoff run` on `signoff/mandl_line.toml` and then on
`signoff/mandl.toml`), and the bench that made each is named beside it. The report of
`signoff/mandl.toml` marks every row "schematic", since each of its benches also holds undrawn
blocks. The cells file of each run of the line, spacing, dac, loop, model, agree, budget and mux benches
begins with the line "mandl_line, extracted by Magic", and `signoff/mandl_line.toml` marks its
spacing row "layout". Runs outside CI that name a commit before f7c51a3 were made with the DAC
before its fine law, and have not been repeated since unless a section says so.

### Rows that hold the line

Each cell gives the figure on the extracted line with the other blocks on the schematic, from the
fresh-clone CI run of commit ac084cb.

| Quantity | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay at the top code | at most 2250 ps | 1735.3 ps | 2192.4 ps | 1375.7 ps | `line` |
| Line delay of a single edge at code 0 | at least 5500 ps | 11646.6 ps | 13690.9 ps | 10213.9 ps | `line` |
| Band overlap, least of 30 | at least 110% | 120.7% | 121.0% | 120.3% | `line` |
| Fine step within four codes of the 400 MHz lock code | 4 to 15 ps | 6.32 to 6.96 ps | 5.79 to 6.34 ps | 8.95 to 10.13 ps | `line` |
| 400 MHz lock code on a running clock (coarse/fine) |  | 7/48 | 11/43 | 5/37 | `line` |
| Falling-edge spacing error at 40, 50 and 60% duty | at most 12 ps (own row) | 4.80 ps | 4.63 ps | 5.03 ps | `line` |
| Tap duty error at 40, 50 and 60% duty | at most 3% (own row) | 1.19% | 2.60% | 0.62% | `line` |
| Phase spacing, worst of 10 mismatch samples | at most 25 ps | 16.66 ps | 17.43 ps | 19.45 ps | `spacing`, in `signoff/mandl_line.toml` |
| P4 against half a period after P0, worst of 10 mismatch samples | within 20 ps | 9.45 ps |  |  | `spacing`, in `signoff/mandl.toml`, typical corner |
| Fine DAC DNL, worst of 5 mismatch samples | at most 0.5 LSB (own row) | 0.20 LSB | 0.14 LSB | 0.23 LSB | `dac` |
| Closed loop locked, 400 MHz | locked | yes | yes | yes | `loop`, settling run (model) and transistor cycles |
| Static phase error of P8, bound, 400 MHz | at most 20 ps | 4.26 ps | 3.35 ps | 5.42 ps | `loop`, transistor cycles |
| Dither of P8, peak to peak, 400 MHz | at most 30 ps | 7.81 ps | 7.72 ps | 11.37 ps | `loop`, transistor cycles over the settling run's codes |
| Analog power, 400 MHz | at most 6 mW (tt) | 5.51 mW | 5.41 mW | 5.84 mW | `loop`, transistor cycles |
| Lock from reset at 200 MHz | at most 10 us | 2.24 us | 2.16 us | 2.38 us | `model` |
| Worst lock over 200 to 400 MHz, 20 MHz steps | at most 10 us (own row) | 2.26 us | 2.24 us | 2.38 us | `model` |
| Relock, 400 to 200 MHz | at most 10 us (stretch) | 1.74 us | 1.66 us | 1.88 us | `model` |
| Relock, 200 to 400 MHz | at most 10 us (own row) | 0.93 us | 0.88 us | 0.84 us | `model` |
| Model assertions in the lock and relock cases | 0 (own row) | 0 | 0 | 0 | `model` |
| Longest run of equal decisions while locked | under 16, where lock falls | 6 | 3 | 3 | `model` |
| Largest DAC current step of a hop, both ends of every band on the fitted constants | one fine LSB (listed miss) | 2.34 LSB | 3.32 LSB | 1.78 LSB | `model` |
| Worst dither over 200 to 400 MHz | at most 30 ps (stretch) | 49.79 ps | 38.58 ps | 63.92 ps | `model` |
| Duty code settled after lock, 40 and 60% at 400 MHz, 45 and 55% at 200 MHz | at most 5 us | 2.80 us | 2.80 us | 2.80 us | `model`, on the plan's corrector constants |
| Model against transistors on a 12-step settling | at most 20% | 4.9% | 10.8% | 2.1% | `agree` |
| Random jitter added at P8, 400 MHz | at most 6 ps rms (4 ps stretch) | 2.74 ps | 2.19 ps | 3.31 ps | `budget`, an estimate from the extracted line's kick sensitivities and the schematic's device noise |
| Adjacent-phase error after the strobe mux, both edges | at most 25 ps (stretch) | 12.11 ps | 15.25 ps | 6.71 ps | `mux` |
| Narrowest lane pulse over T/2 across select changes | at least 0.9 (own row) | 0.988 | 0.967 | 0.960 | `mux` |

The re-design of the line and DAC aimed inside the limits: a fine step of 5 to 12 ps, a band
overlap of at least 112%, the top code at most 2100 ps, code 0 at least 5800 ps, phase spacing at
most 21 ps and power at tt at most 5.5 mW. In the run above every target holds at tt, ss and ff but
two. The power at tt is 5.505 mW against 5.5 mW (the limit of 6 mW holds), as it was before the
dummy clkbufs drove MIM plates (5.505 mW in the `loop` bench at tt on commit fdcb463, outside CI,
on the extracted line with the other blocks on the schematic).
The top code at ss is 2192.4 ps against 2100 ps (the limit of 2250 ps holds), and 2124.9 ps at
ss_cold. The designs recorded in `doc/failures.rst` gave 2254, 2276, 2100.5 and now 2192.4 ps at
ss. The doubled matching area of the starving devices came after the 2100.5 ps design, and no
later attempt aimed at the ss top code, so that target stays missed with 2192.4 ps.

### Rows on blocks that are not drawn

These benches hold no line, so they run on the schematic. The detector, buffer and divider
benches drive their blocks through copies of the line's cell or tap buffer, which lost their
estimated wire loads when the line was drawn, so those edges are a little sharper than the
extracted line's.

| Quantity | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Bias start after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | `bias` |
| Bias start after en rises | 0.95 to 1.05 (own row) | 1.000 | 1.000 | 1.000 | `bias` |
| Bias settling after en rises | at most 300 ns (own row) | 218.8 ns | 257.9 ns | 199.5 ns | `bias` |
| Bias current at 105 C over -40 C | 0.84 to 0.92 (own row) | 0.881 | 0.887 | 0.880 | `bias` |
| Detector offset at its pins | within 6 ps (own row) | 0.14 ps | 0.14 ps | 0.12 ps | `pd` |
| Detector buffer skew | within 3 ps (own row) | 0.24 ps | 0.28 ps | 0.21 ps | `pd` |
| Bank flop 8 sample point | within 287.5 ps (own row) | 65.4 ps | 73.2 ps | 51.3 ps | `pd` |
| Bank clock rise | at most 156 ps (own row) | 63.5 ps | 72.2 ps | 56.3 ps | `buffers` |
| Retime setup margin | at least 0 (own row) | 421 ps | 403 ps | 436 ps | `retime` |
| Misdivided periods at 200, 400 and 500 MHz | 0 (own row) | 0 | 0 | 0 | `div4` |
| Detector offset at its pins, 10 mismatch samples, mean and 3 sigma | within 6 ps (own row) | -4.8 to 4.2 ps | | | `pd_match` |
| Detector buffer skew, 10 mismatch samples, mean and 3 sigma | within 3 ps (own row) | -2.6 to 2.8 ps | | | `pd_match` |
| Detector offset at the taps, 10 mismatch samples, mean and 3 sigma | within 9 ps (own row) | -5.6 to 4.9 ps | | | `pd_match` |
| Logic testbench | no failure | 0 failures in 105 cases, 0 unknown outputs after reset, 5 listed misses | | | `logic`, RTL around the model |

The loop rows take the two-run form that the specification allows where the whole transistor loop
would run past 30 minutes a corner. The `loop` bench runs, at each corner:

- the settling run: the model, fitted at that corner from the same block simulations as the
  `model` bench, runs mandl_logic at 400 MHz from a preset 12 fine steps below the lock code until
  it locks and for 200 reference cycles after;
- the transistor cycles: the core with every analog block on transistors behind a bond-wire
  supply, the bias started at its operating point, and a bench-side host that finds the lock code
  L as the logic would and then holds L-2, L-1, L, L+1, L, L-1 and L-2 for four reference cycles
  each (66 cycles, 165 ns).

locked is 1 when the settling run locks and holds lock, the bank reads neither UNDER nor OVER on
any transistor cycle, each parity of the reference cycle turns from long to short exactly once
from L-2 to L+1 and reads the same on the way back, and L-2 and L+1 bracket the detector's
threshold. The phase error is a bound, the largest settled P8 error over the codes at which either
parity turns. The dither is the span of the transistor P8 errors, disturbed edges included, over
the codes that the settling run visits after lock. Power is the analog supply over the settled
transistor cycles.

step_error_pct (model agreement) comes from the `agree` bench. It first fits the model at the
corner from the same block simulations as the `model` bench and takes the 400 MHz lock code that
the fitted line and detector offset predict. It then runs the whole transistor loop deck
(`bench/loop_full.sp`) at 400 MHz for 184 reference cycles. Its host presets mandl_logic 12 fine
steps below that code right after reset and drives the DAC at the preset until the logic takes
over, and the logic is built with a one-cycle bias wait, since the deck starts the bias at its
working point. The model runs mandl_logic from the same preset. Each run gives the error of
P8 against one period at every P0 edge. The runs are aligned on their first tracking step and
compared from the transistors' first reversal on, over at least 48 reference cycles, because the
fast-gear ramp before that is set by the shared logic alone. The errors are averaged over blocks
of eight reference cycles (two clk_logic cycles, over which a dither between two codes cancels).
step_error_pct is the largest gap between the two runs' block averages, in percent of the initial
step, which is the median P8 error over the 12 cycles before the first tracking step. The bench
fails rather than print a figure when the code never moves or never reverses, when fewer than 48
cycles follow the reversal, or when the transistors' last 32 cycles span more than two adjacent
codes. The loop and agree benches also fail on any assertion of their model runs.

### The logic's flow

`flow/run` takes mandl_logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd, with the
project's SDC (`flow/mandl_logic.sdc`: clk_logic and hclk at 100 MHz as asynchronous clocks, the
retime flops' clock-to-output as the minimum input delay of dec, samp and high, and a 5% derate), and
times the routed layout with its parasitics at the kit's slow and fast Liberty corners. The `flow`
bench runs it once, with no corner. The figures are from the CI run of commit ac084cb.

| Quantity | Limit | Figure | Bench |
|---|---|---|---|
| Route and antenna violations | 0 | 0 and 0 | `flow` |
| Setup slack, slow (ss, 100 C, 1.60 V) | at least 0 | 0.534 ns | `flow` |
| Hold slack, slow | at least 0 | 0.306 ns | `flow` |
| Setup slack, fast (ff, -40 C, 1.95 V) | at least 0 | 2.865 ns | `flow` |
| Hold slack, fast | at least 0 | 0.137 ns | `flow` |
| Logic power, typical, both clocks at 100 MHz, toggle rate 0.1 | stated apart | 6.13 mW | `flow` |

It has 2330 cells at 40% core utilisation (CI run of commit ac084cb), with the duty corrector's counter. The flow's own `make lvs`
fails as installed, so nothing here depends on it.

Rows not yet built or not met, listed misses and open items stand in `signoff/pending`, which CI
prints. The datasheet (`doc/datasheet.rst`) describes operation, pins and registers, the strobe
mux, operation across 200 to 400 MHz, power, the random-jitter budget and every result row, with
the tuning curves, the lock transient, the phase noise by source and the layout.

### The drawn line

`layout/mandl_line.tcl` draws mandl_line in Magic with the kit's device generators (`make
layout`), and `signoff/mandl_line.toml`, of kind analog, judges it: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match by Netgen, and the row
phase_spacing_extracted on the `spacing` bench, which drives the line with the undrawn blocks as
schematics. The line was redrawn at the doubled matching sizes, with the starving devices of the
whole row on one diffusion in each well. In `signoff run signoff/mandl_line.toml --only
drc,lvs,pex` on commit 33114aa DRC, LVS and extraction passed, the area is 1686.9 um2 (72.82 by
23.165 um) with 425.4 fF of wiring, and the layout fault `d9_vbn_open` (D9 cut from vbn, a patch
to a copy of the script) was caught by LVS. The extracted line runs 1.25 to 1.31 times slower at
the top code than its schematic, so the DAC is centred on the extracted line alone
(`doc/failures.rst`, Delay line and DAC).

### Whole transistor loop, outside CI

mandl_logic runs by d_cosim, with a host that finds the lock code during the bias wait and presets
the logic 4 fine steps below it, over an 80-cycle window (`make loop-full`). On the extracted line
with the other blocks as schematics and the fine law in circuit, at tt (`make loop-full
LOOP_CORNERS=tt` on commit 14035bd, on a machine shared with other runs) the host found 7/48, and
the loop locked 410 ns after the preset with 1.07 ps of phase error, 8.7 ps of dither and 5.50 mW,
ending on 7/49. Before the fine law (commit f22149d) the same run found 4/39 and gave 0.41 ps, 11.28
ps and 4.41 mW. The lock transient in the datasheet is now drawn from the commit 14035bd run, by
`make plots` on commit effecb6. The earlier runs on the schematic, before the line was drawn and the
DAC re-centred (commit f521ee5, on a machine shared with other runs), were:

| Corner | Locked | Lock after preset | Phase error | Dither | Power | End code | Wall time |
|---|---|---|---|---|---|---|---|
| tt | yes | 410 ns | 3.60 ps | 11.19 ps | 3.56 mW | 4/55 | about 28 min |
| ss | yes | 410 ns | 1.06 ps | 8.04 ps | 3.39 mW | 7/44 | 24.6 min |
| ff | yes | 410 ns | 4.08 ps | 14.16 ps | 3.81 mW | 3/37 | about 65 min |

`make loop-check` ran the schematic's tt case for 200 cycles at half the step cap (12.5 ps):
locked, lock 410 ns after the preset, 1.15 ps of phase error, 10.90 ps of dither and 3.55 mW, in
52.1 min. Against it, the 80-cycle window at a 25 ps cap read the phase error 2.5 ps higher and
the dither 0.3 ps higher.

### Relock on transistors, outside CI

`make relock` runs the whole transistor loop at tt on the extracted line through a reference step,
with mandl_logic by d_cosim, after the loop has locked from the host's preset at the first
frequency (commit 0cfa759, on a machine shared with a CI run). In both runs the bank read UNDER or
OVER after the step, locked fell, and the logic started a new search and then tracked:

| Step | Relock (model at tt) | Lock falls | Search starts | P8 settled | Phase error | Dither | End code | Power | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| 400 to 200 MHz | 1.871 us (1.88 us) | 30.8 ns | 171 ns | 1.261 us | -4.10 ps | 66.82 ps | 0/23 | 2.56 mW | 101 min |
| 200 to 400 MHz | 0.856 us (0.86 us) | 15.8 ns | 86 ns | 0.548 us | -0.01 ps | 11.28 ps | 4/40 | 4.41 mW | 88 min |

Times are from the step. P8 settled is the first edge from which the P8 error stays within 5 ps
of its span over the last 80 cycles, and the phase error (mean) and dither are over those cycles.

### Across 200 to 400 MHz, outside CI

`make loop-frequencies` runs the `loop` bench at tt at 200 and 300 MHz and, as CI runs it, at
400 MHz, on the extracted line with the other blocks on transistors from their schematics. With
the fine law in circuit, the 200 and 300 MHz runs were made by `make loop-frequencies` on commit
b14ca16 (14.1 min for the two), and the 400 MHz run by its second command, `signoff sim
signoff/mandl.toml loop --corner tt -j 1 --out build/loop_frequencies_400`, on commit 97a0f28
(9.3 min). The target stopped after its first command, which exits non-zero because the phase
error and the dither at 200 MHz miss their 400 MHz limits.

| Reference | Lock code | Phase error, bound | Dither | Analog power |
|---|---|---|---|---|
| 200 MHz | 1/41 | 26.06 ps | 41.64 ps | 3.12 mW |
| 300 MHz | 3/61 | 7.49 ps | 15.13 ps | 4.27 mW |
| 400 MHz | 7/49 | 4.26 ps | 7.81 ps | 5.50 mW |

The fine step grows about as the square of the period, so below 400 MHz the phase error and the
dither grow with it. The specification sets their limits at 400 MHz. `make model-frequencies`
runs the model, fitted at each corner to the extracted line and the other blocks' schematics, at
200 to 400 MHz in 50 MHz steps (commit b14ca16, 12.1 min for the three corners). It locked
everywhere, with a fine step at the held code from 6.62 ps (ss, 400 MHz) to 51.34 ps (ff,
200 MHz) and dither up to 63.92 ps peak to peak (ff, 200 MHz). The datasheet gives its tables.
Before the fine law (commit 0cfa759) the same runs gave 58.40 ps of dither at 200 MHz on
transistors and up to 96.26 ps in the model.

### Duty-cycle corrector, outside CI

The corrector, mandl_dcc, sits between the input buffer and D0. Two discharge stages on the
line's own vbn time the output's rising and falling edges, each a scaled copy of the line cell's
discharge path, and a NOR latch joins them. The falling stage's node carries 63 PMOS gate units
switched in binary groups by the 6-bit code, so a code step moves the falling edge by C·V/I with I
following the line's current. The duty flop (`spice/mandl_dutyflop.spice`) samples P8, through
the detector's data buffer and one more clkbuf, at P4 through two clkbufs, as the bank's clock
reaches it from P0. The logic's duty counter is built and tested around the model (logic
testbench and `model` bench above, on the plan's corrector constants), but the corrector and the
duty flop are not yet wired into mandl_core, so the loop benches and the taps carry the
reference's own duty.

`make dcc` runs the `dcc` bench of `bench/dcc.toml`: the input buffer, the corrector and the
extracted line at its running-clock 400 MHz lock code, the duty code swept, then a host in the deck
that bisects the code on the duty flop's decisions at 40, 50 and 60% reference duty. A corner takes
about 20 min, so the bench is not in CI yet and the four duty rows stand in `signoff/pending`. On
commit b9bda7b (`signoff sim signoff/mandl.toml dcc --corner C -j 1`, on a machine shared with other
runs; the same deck that `bench/dcc.toml` now holds):

| Quantity | Limit | tt | ff |
|---|---|---|---|
| Least move of the falling edge each way from code 32 | at least 250 ps | 300.02 ps | 329.9 ps |
| Falling-edge step, least to largest | at most 10 ps | 9.25 to 9.73 ps | 10.34 to 10.67 ps |
| Rising-edge move a step | at most 2 ps | 0.13 ps | 0.16 ps |
| Duty error at P1 to P8 at the settled code, 40, 50 and 60% | at most 1% | 2.23, 2.05, 2.00% | not run |

The tt column was run again on commit 09db513, where the dcc deck includes the shared lock search
(`signoff sim bench/dcc.toml dcc --corner tt -j 1`, 21 min), with the same lock code 7/48 and the
same figures. At ss the design before it (commit e92022a, rise bank at code 32) gave a least move
of 251.72 ps and steps of 7.48 to 8.18 ps. The step misses at ff because the corrector follows the
line's current but not its fixed delay, and the duty error misses because the duty flop flips near
48% duty: P8's falling edge and P4's rising edge take different times through the same clock
buffers.

### Cold start at 400 MHz on the extracted line, outside CI

`make coldstart-extracted` runs the whole transistor loop (mandl_logic by d_cosim, every analog
block on transistors, the line extracted) from reset at 400 MHz with an idle host, so the logic
runs its bias wait, the coarse search and tracking on its own, for 4 us. Both slow cases locked
(commit ae52fea, about 77 min each on a machine shared with the CI run):

| Case | Locked | Lock from reset | End code | Phase error, last 200 cycles | Dither | Power |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 105 C | yes | 1.198 us | 7/48 | 1.66 ps | 6.29 ps | 4.29 mW |
| ss, 1.71 V, -40 C | yes | 1.063 us | 9/35 | -0.45 ps | 6.77 ps | 4.24 mW |

## Crossings

`make crossings` runs each block's shortest bench at the four crossings of `bench/crossings.toml`
(ss at 1.71 V and -40 C, ff at 1.71 V and 105 C, and each process with the passives of the
other), and then the `loop` bench at slow-cold and fast-hot. The line, dac and loop benches hold
the extracted line with the other blocks as schematics, and the rest run on the schematic. With
the fine law in circuit, the block benches ran by the target's first command on commit b14ca16
(30.9 min on two cores) and the loop bench by its second command on commit 97a0f28 (9.2 min on
two cores). Every row held:

| Row | Limit | ss_cold | ff_hot_low_supply | ss_passives_low | ff_passives_high | Bench |
|---|---|---|---|---|---|---|
| range_fast_end | at most 2250 ps | 2124.9 ps | 1672.8 ps | 1981.6 ps | 1648.4 ps | `line` |
| range_slow_end, delay of a single edge at code 0 | at least 5500 ps | 11569.6 ps | 14007.5 ps | 9537.4 ps | 14576.3 ps | `line` |
| band_overlap | at least 110% | 118.74% | 120.81% | 120.57% | 120.49% | `line` |
| fine_step | 4 to 15 ps | 6.32 to 7.33 ps | 7.26 to 7.87 ps | 4.57 to 5.27 ps | 11.34 to 13.63 ps | `line` |
| 400 MHz lock code (coarse/fine) | | 11/32 | 7/33 | 7/45 | 8/37 | `line` |
| falling_spacing | at most 12 ps | 4.59 ps | 7.00 ps | 5.00 ps | 5.21 ps | `line` |
| tap_duty | at most 3% | 1.50% | 1.69% | 2.45% | 0.50% | `line` |
| fine_dac_dnl, worst of 5 samples | at most 0.5 LSB | 0.19 LSB | 0.17 LSB | 0.15 LSB | 0.20 LSB | `dac` |
| bias_startup, bias_enable_restart | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | `bias` |
| bias_enable_settle | at most 300 ns | 256.7 ns | 212.2 ns | 212.9 ns | 247.4 ns | `bias` |
| bias_hot_cold_ratio | 0.84 to 0.92 | 0.887 | 0.885 | 0.903 | 0.865 | `bias` |
| detector_offset | within 6 ps | 0.07 ps | 0.17 ps | 0.12 ps | 0.20 ps | `pd` |
| detector_buffer_skew | within 3 ps | 0.25 ps | 0.28 ps | 0.26 ps | 0.26 ps | `pd` |
| bank_sample_point | within 287.5 ps | 78.0 ps | 66.4 ps | 87.8 ps | 41.5 ps | `pd` |
| bank_clock_edge | at most 156 ps | 74.9 ps | 64.7 ps | 72.1 ps | 55.7 ps | `buffers` |
| retime_setup_margin | at least 0 | 382 ps | 434 ps | 403 ps | 436 ps | `retime` |
| divider_start | 0 | 0 | 0 | 0 | 0 | `div4` |
| lock_on_transistors, lock code | locked | yes, 11/33 | yes, 7/34 | | | `loop` |
| phase_error, bound | at most 20 ps | 7.17 ps | 4.16 ps | | | `loop` |
| dither | at most 30 ps | 15.28 ps | 8.78 ps | | | `loop` |
| power | at most 6 mW (at tt) | 5.31 mW | 5.19 mW | | | `loop` |

The fine step misses its design window of 5 to 12 ps at two crossings, though not its limit:
ss_passives_low locks at coarse 7 on the low level and ff_passives_high at coarse 8 on the high one.
The figures closest to their limits are range_fast_end at ss_cold (2124.9 ps, 6% under 2250 ps) and
the fine step at ff_passives_high (13.63 ps, 9% under 15 ps). The bias settling at ss_cold (256.7
ns) is inside the 320 ns wait at 400 MHz. Before the line was drawn and the fine law added (commit
4539374, on the schematic), the loop bench at fast-hot and slow-cold gave 9.6 and 3.5 ps of phase
error, 12.3 and 7.1 ps of dither and 3.41 and 3.33 mW. The datasheet gives the bias bench's
reference current at each corner and crossing, at -40 and 105 C.

## Blocks

| Block | View | Ports |
|---|---|---|
| mandl_inbuf | xschem | in out vdd vss |
| mandl_cell | xschem | in out vbn vbp vdd vss |
| mandl_outbuf | xschem | in out vdd vss |
| mandl_bias | xschem | en iref vdd vss |
| mandl_dac | xschem, generated by `xschem/mandl_dac.py` | coarse3..coarse0 unit63..unit1 iref vbn vbp vdd vss |
| mandl_pd | xschem | d clk q vdd vss |
| mandl_samp | xschem | d clk q vdd vss |
| mandl_retime | xschem | d clk q vdd vss |
| mandl_div4 | xschem | clk out vdd vss |
| mandl_clkbuf | xschem | in out vdd vss |
| mandl_line | SPICE (`spice/mandl_line.spice`), drawn by `layout/mandl_line.tcl` | in p0..p8 vbn vbp vdd vss |
| mandl_mux8 | xschem, generated by `xschem/mandl_mux8.py` | p1..p8 sel2..sel0 out vdd vss |
| mandl_dcc | xschem, generated by `xschem/mandl_dcc.py` | in out duty5..duty0 vbn vbp vdd vss |
| mandl_dutyflop | SPICE (`spice/mandl_dutyflop.spice`) | p0..p8 pd_data high vdd vss |
| mandl_core | SPICE (`spice/mandl_core.spice`) | ref_in p1..p8 coarse3..0 unit63..unit1 dec samp1..8 clk_logic en vdd vss |
| mandl_logic | SystemVerilog (`rtl/mandl_logic.sv`) | clk rst_n en dec samp[8:1] high hclk addr[2:0] wdata[15:0] we, coarse[3:0] unit[63:1] duty[5:0] duty_locked locked lost out_of_range rdata[15:0] |
| mandl_ctrl, mandl_regs | SystemVerilog, inside mandl_logic | the loop on clk_logic, and the register block on hclk with the watchdog |
| mandl_analog | SystemVerilog real-number model (`model/mandl_analog.sv`) | ref_in en coarse[3:0] unit[63:1], clk_logic dec samp[8:1] |

The whole-loop decks run mandl_logic through ngspice's d_cosim with Icarus Verilog under a
bench-side host (`bench/mandl_logic_cosim.sv`) that writes PRESET and CTRL over hclk, so the
product has no bench-only port. The logic testbench (`tb/`) closes its loops around the model.

## Commands

| Command | What it does |
|---|---|
| `make check` | The test command CI runs: builds the netlists, the logic and the line's GDS, runs the pytest suite, prints `signoff/pending`, and runs `signoff run` on `signoff/mandl_line.toml` (two cores) and `signoff/mandl.toml` (six cores) side by side, the main configuration's log last |
| `make layout` | Draws the line with `layout/mandl_line.tcl` in Magic into `build/gds/mandl_line.gds` |
| `make layout-plot` | Redraws `doc/layout.png` from that GDS |
| `make test` | The pytest suite of the project's own measurement code |
| `make lock` | The two-run loop bench at tt |
| `make cycles` | The loop bench's transistor cycles alone at tt |
| `make loop-full` | The whole transistor loop at tt, ss and ff (outside CI) |
| `make loop-check` | The whole transistor loop at tt over 200 cycles at a 12.5 ps step cap (outside CI) |
| `make coldstart` | The whole transistor loop from reset through the search at tt (outside CI) |
| `make coldstart-extracted` | The 400 MHz cold start on the extracted line at ss, and at ss and -40 C, over 4 us (outside CI) |
| `make crossings` | Each block's shortest bench at the four crossings, and the `loop` bench at slow-cold and fast-hot (outside CI) |
| `make dcc` | The `dcc` bench of the duty corrector at tt, ss and ff, from `bench/dcc.toml` (outside CI) |
| `make fault-coarse-msb` | The coarse-MSB fault on a copy, with the line bench at ss (a listed miss, outside CI) |
| `make flow` | mandl_logic through the stock OpenROAD flow by `flow/run`, as the `flow` bench runs it |
| `make relock` | `make relock-down` and `make relock-up`: the whole transistor loop at tt through a reference step from 400 to 200 MHz and from 200 to 400 MHz (outside CI) |
| `make loop-frequencies` | The `loop` bench at tt at 200, 300 and 400 MHz (outside CI) |
| `make model-frequencies` | The model at every corner at 200 to 400 MHz in 50 MHz steps, with its tables in `build/model_frequencies/frequencies.md` (outside CI) |
| `make plots` | Redraws the tuning curves and, after `make loop-full`, the lock transient |
| `make phase-noise` | Runs the `budget` bench at tt and redraws the phase noise by source |

`make check` needs `signoff`, the project's sign-off tool, installed on the machine. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. The other tools are xschem, ngspice 45 with XSPICE and its
Icarus Verilog bridge, Icarus Verilog, Magic, Netgen and KLayout (which the sign-off runs for the
drawn line), OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with
pytest, and the SKY130A kit under `$PDK_ROOT`. `.ci/run` installs
pytest, make, patch and rsync where they are missing, and checks for the rest. `doc/plots.py` needs matplotlib, which the tests do not import.

## CI time

The specification aims CI at 30 minutes, and CI has 120 minutes on the landing machine, which ran
earlier commits about 2.3 times slower than this machine idle. We aim at 20 minutes and 100
core-minutes on an idle 8-core machine here.

A fresh clone of commit ac084cb (`env -u HOME CI=true bash .ci/run` under `/usr/bin/time`, with no
other work on the machine) exited 0 with SIGNOFF OPEN as its last line, and SIGNOFF PASS for
`signoff/mandl_line.toml`, in 30.3 min of wall time and 11,409 s of CPU time (190 core-minutes).
Its main configuration took 24.1 min for the rows and 4.3 min for the faults, and the drawn line's
rows took 16.9 min. A fresh clone of commit 65e90f9, run the same way, took 31.0 min and 11,572 s
of CPU time (193 core-minutes). A fresh clone of commit 09db513, where the spacing, mux and dcc decks take the time ahead of P0 into
the shared lock search, also exited 0 with SIGNOFF OPEN (SIGNOFF PASS for the drawn line), with the
spacing and mux figures byte for byte those of the 65e90f9 run, in 31.8 min beside a dcc bench run,
so its time is not an idle figure. The run of commit 775f571 on the same idle machine took 33.5 min
and 228 core-minutes. Each is over the aim, so the CI time stands in `signoff/pending` as an open
item. `make check` runs the main configuration on six cores and the drawn line's on two, side by
side. In the 65e90f9 run the main configuration's checks took 25.0 min and the drawn line's 16.6
min, so the two cores of the drawn line sit idle for the last third of the run.

Run-minutes of each bench in the commit 65e90f9 run, from the run folders (a bench's first file to
its last), with the commit 775f571 run beside them:

| Bench | tt / ss / ff | 775f571 |
|---|---|---|
| `agree` | 8.7 / 8.2 / 10.6 | 10.9 / 9.8 / 12.5 |
| `line` | 4.6 / 4.2 / 8.6 | 5.9 / 5.8 / 10.6 |
| `loop` | 5.5 / 5.5 / 6.6 | 7.0 / 6.4 / 8.6 |
| `model` | 4.1 / 4.1 / 5.6 | 5.2 / 5.1 / 6.7 |
| `budget` | 4.2 / 3.5 / 3.6 | 5.0 / 4.7 / 5.0 |
| `mux` | 3.1 / 3.0 / 3.8 | 4.2 / 5.0 / 4.0 |
| `dac`, 5 samples a corner | 4.8 / 5.0 / 5.1 | 4.6 / 4.9 / 4.9 |
| `pd_match`, 10 samples at tt | 5.8 | 5.0 |
| `spacing`, 10 samples a corner, in `signoff/mandl_line.toml` | 8.4 / 13.8 / 10.7 | 17.1 / 22.7 / 13.5 |
| `spacing`, 10 samples at tt, in `signoff/mandl.toml` | 8.5 | not run |
| `flow` (no corner) | 6.3 | 6.5 |
| `logic` (no corner) | 3.0 | 2.5 |
| faults of `signoff/mandl.toml`, wall | 241 s | 277 s |

The spacing bench's lock search now starts from one code (8/32), predicts each band's fine code
from the slope of the model at its known code and checks the band above first, and its long run
ends after the fifth P8 fall. It made 135 search runs over the 30 samples against 210, with every
lock code unchanged and no spacing moved by more than 0.04 ps, and the mux bench, which shares the
search, found the same codes with byte-identical figures. The half-period row reads the spacing
bench at tt in `signoff/mandl.toml`, which adds its 8.5 run-minutes there. The other benches did
not change, and their shorter times here are within the spread of an idle machine from run to
run. Every row figure of the transistor benches and the model is the same in the two runs, except
the worst phase spacing at ss (17.44 to 17.43 ps). The logic bench and the flow moved with the duty
corrector's counter (105 cases, and 0.534 ns of setup slack at the slow corner against 0.778).

The loop, model and agree benches each fit the model at their corner from the same block
simulations (a code sweep of the core, the detector's bisection and the bias start, about 5
minutes a corner), so the fit runs three times a corner, about 45 of the 193 core-minutes. The
sign-off's benches share no results, and each bench's figures are named for its own bench in the
locked limits, so one fit cannot serve all three within the sign-off as it stands. Without the
two repeated fits the run would still take about 160 core-minutes, so the aim of 100 is out of
reach with the benches that the rows need, and the spacing bench is already at three search runs a
sample where a sample starts near its lock code.

# mandl

mandl is a split-control digital delay-locked loop for the strobe clock of a stacked-memory PHY,
on SKY130 at 1.8 V (5% either way, -40 to 105 °C). It takes a 200 to 400 MHz reference and
returns eight phases spaced by T/8, so that each byte lane can pick its quarter-cycle or
eighth-cycle strobe.

The reference runs down a line of eight cells, each of two current-starved inverters, between two
dummy cells. A 10-bit current DAC (4-bit binary coarse band, 6-bit unit-element fine) sets the
starving current of every cell at once from a Vgs/R reference on res_xhigh_po. A bang-bang
sense-amplifier flop compares P8 with P0, and a bank of eight flops samples P1 to P8 for the
UNDER/OVER false-lock decode. The logic runs on the reference divided by four: after reset and
after every rise of en it waits 32 cycles for the bias, runs a four-step binary search of the
coarse band with the fine code at mid-range, and then tracks with a 9-bit fine counter whose top
six bits drive the fine DAC.

```
ref_in -> inbuf -+-> D0 -P0- C1 -P1- C2 ... C8 -P8- D9 (dummy load)
                 |   each Pk -> outbuf k -> pk (50 fF)      bias -> dac -> vbn, vbp -> D0..D9
                 |   p0, p8 -> matched clkbufs -> pd (clk p0, data p8) -> retime -+
                 |   p0 -> clkbuf -> bank (p1..p8) -> retime x8 ------------------+-> mandl_ctrl -> coarse[3:0], fine[5:0] -> dac
                 +-> clkbuf -> div4 -> clk_logic ---------------------------------+        ^ hclk register port, en, rst_n
```

## Results

Every figure below comes from the schematics (xschem netlists with junction areas and estimated
wire loads). Nothing is drawn or extracted yet, so no row of the specification that asks for an
extracted layout is signed off. The bench that made each figure is named beside it.

| Quantity | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Line delay at the top code | at most 2250 ps | 1448 ps | 1766 ps | 1173 ps | `line` |
| Line delay at code 0 | at least 5500 ps | 7809 ps | 8883 ps | 7009 ps | `line` |
| Band overlap, least of 30 | at least 110% | 121.2% | 121.2% | 121.0% | `line` |
| Fine step around the 400 MHz lock code | 4 to 15 ps | 8.6 to 9.2 ps | 6.0 to 6.4 ps | 12.0 to 13.1 ps | `line` |
| 400 MHz lock code (coarse/fine) | | 4/54 | 7/39 | 3/37 | `line` |
| Bias start after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | `bias` |
| Bias start after en rises | 0.95 to 1.05 (own row) | 1.000 | 1.000 | 1.000 | `bias` |
| Bias settling after en rises | at most 300 ns (own row) | 216 ns | 237 ns | 199 ns | `bias` |
| Closed loop locked and held, 400 MHz | locked | yes | yes | yes | `loop` |
| Lock from the preset (24 fine steps off) | | 1.04 us | 1.04 us | 1.15 us | `loop` |
| Static phase error of P8, 400 MHz | at most 20 ps | 2.5 ps | 3.9 ps | 5.9 ps | `loop` |
| Dither of P8, peak to peak, 400 MHz | at most 30 ps | 11.5 ps | 7.2 ps | 15.0 ps | `loop` |
| Analog power, 400 MHz | at most 6 mW (tt) | 2.43 mW | 2.30 mW | 2.61 mW | `loop` |
| Logic testbench | no failure | 0 failures in 43 cases, 0 unknown outputs after reset | | | `logic` |
| Lock time from reset at 200 MHz | at most 10 us | pending (model) | | | |
| Phase spacing, mismatch run | at most 25 ps | pending | | | |
| Random jitter at P8 | at most 6 ps rms | pending | | | |

Every figure in the table is from the CI run `signoff run signoff/mandl.toml` of the commit that
added the steered DAC, on the schematic. The static phase error, the dither and the power are
taken over the last 200 reference cycles of a 1.8 us run of the loop bench. The logic testbench
runs the RTL around a behavioural line with the plan's constants, not curves fitted to the line
bench. The datasheet (`doc/datasheet.rst`) describes operation, pins and registers, with the
tuning curves and the lock transient.

Rows not yet built or not met stand in `signoff/pending`, which CI prints.

## Crossings

The line and bias benches were run once on the schematic at the slow-cold (ss, 1.71 V, -40 C)
and fast-hot (ff, 1.71 V, 105 C) crossings, with the commands that `make crossings` holds and the
DAC as it was before its units were steered. Every row held. The closest were the top-code delay at slow-cold (1894 ps against
2250 ps), the fine step at fast-hot (13.5 ps against 15 ps) and the bias settling at slow-cold
(297 ns against 300 ns). The other blocks and the crossing of passives against transistors have
not been run there yet.

## Blocks

| Block | View | Ports |
|---|---|---|
| mandl_inbuf | xschem | in out vdd vss |
| mandl_cell | xschem | in out vbn vbp vdd vss |
| mandl_outbuf | xschem | in out vdd vss |
| mandl_bias | xschem | en iref vdd vss |
| mandl_dac | xschem | coarse3..coarse0 fine5..fine0 iref vbn vbp vdd vss |
| mandl_pd | xschem | d clk q vdd vss |
| mandl_samp | xschem | d clk q vdd vss |
| mandl_retime | xschem | d clk q vdd vss |
| mandl_div4 | xschem | clk out vdd vss |
| mandl_clkbuf | xschem | in out vdd vss |
| mandl_line | SPICE (`spice/mandl_line.spice`) | in p0..p8 vbn vbp vdd vss |
| mandl_core | SPICE (`spice/mandl_core.spice`) | ref_in p1..p8 coarse3..0 fine5..0 dec samp1..8 clk_logic en vdd vss |
| mandl_ctrl | SystemVerilog (`rtl/mandl_ctrl.sv`) | clk rst_n en dec samp[8:1] preset port, coarse[3:0] fine[5:0] locked lost out_of_range, register port on hclk |
| mandl_regs | SystemVerilog (`rtl/mandl_regs.sv`) | register block on hclk with the clk_logic watchdog |

The closed-loop bench (`bench/loop.sp`) runs every analog block as transistors and mandl_ctrl
through ngspice's d_cosim with Icarus Verilog. The loop starts from a preset code 24 fine steps
below the 400 MHz lock code, loaded through mandl_ctrl's preset port at the end of the bias wait.
The register block is exercised by the logic testbench (`tb/`) only; the d_cosim view ties its
controls to their reset values.

## Commands

| Command | What it does |
|---|---|
| `make check` | The test command CI runs: builds the netlists and the logic, runs the pytest suite, runs `signoff run` on `signoff/mandl.toml` and prints `signoff/pending` |
| `make lock` | Builds, then runs the transistor loop bench at tt and prints its figures |
| `make crossings` | Line and bias benches at slow-cold and fast-hot-low-supply crossings (outside CI) |
| `make test` | The pytest suite of the project's own measurement code |

`make check` needs `signoff`, the project's sign-off tool, installed on the machine. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. The other tools are xschem, ngspice 45 with XSPICE and its
Icarus Verilog bridge, Icarus Verilog, Python 3 with pytest, and the SKY130A kit under
`$PDK_ROOT`. `.ci/run` installs pytest and checks for the rest.

## CI time

On this machine (8 cores) `.ci/run` took 22 min 52 s of wall time from a fresh clone, and 25 min
16 s on a later commit that changed only the waveform reader and the docs, with the same figures. The loop
bench took 17.7 min at tt, 15.2 min at ss and 21.8 min at ff, run side by side with the other
benches, against its 30 minute budget a corner. The line bench takes about 3 to 4 minutes a
corner.

# ashslope

ashslope is the shared ramp generator and column comparator of a 10-bit single-slope column ADC on IHP SG13G2. An
integrator turns a trimmed current into a ramp from 0.6 to 2.2 V in 1024 counts of a 50 MHz clock (1 LSB = 1.5625 mV).
The ramp's full scale calibrates itself: a spare column comparator against VREFL marks the code origin, a second one
against VREFH marks full scale, and the control logic trims a 9-bit R-2R DAC until the two trips lie 1024 counts
apart. The start and calibration trips are timed to half a count. After a reset the search halves a bracket of DAC
codes from code 256 and ends, in at most ten conversions and from any start code, on the smallest code whose
calibration count is at most 2049 half counts. Up/down tracking then holds the count at 2047 to 2049 half counts,
centred on 1024 counts.

```
VREFL -> refbuf -VR-> caldac (R-2R) -VDAC-> vtoi -IV-> mirror -IR-> VSUM
                         ^ DAC[8:0]                                  |
CLK -> ashslope_ctrl ----+-- RST -> rstswitch                  ota + C_INT -> RAMP -> columns (VBIAS from bias)
       counter, sequencer,                                                      -> colload (61 columns, line)
       capture, search <-- STARTTRIP <-- start comparator (INN = VREFL) <-------+
                        <-- CALTRIP   <-- calibration comparator (INN = VREFH) <-+
```

The integrator resets about 40 mV below VREFL, set by a deliberate input shift in the OTA, so that amplifier and
comparator offsets never leave the ramp above VREFL in reset. A conversion takes 1152 counts (23.04 us): RST falls at
count 0, captures stay open to count 1103, RST rises at 1104, the search decides at 1106 and the comparators arm at
1136. A calibration trip less than 600 counts after the start trip, which no code produces at any corner, is
rejected and counted, and the code and the search step are held. The datasheet is `doc/datasheet.rst`.

## 1 Results

The table below is the summary of the datasheet (`doc/datasheet.rst`, sections 4 and 11). Every figure comes from
the `signoff run` of `.ci/run` on a clean clone of the commit "Ramp bench: measured ramps at 20 ns steps, and the ramp deck runs no code twice in its search", which ended in SIGNOFF PASS for
`signoff/ashslope.toml`, `signoff/comparator.toml` and `signoff/ramp_core.toml`, with every planted fault caught.
Every bench that holds the ramp core or a comparator simulates its extracted netlist. The whole circuit holds the code
on which the loop locks, the smallest whose calibration count is at most the window's top, and its last run shows the
code below it above the top. The ramp bench's measured ramps lower each column's EN after its capture as the logic
does, with the columns at 10, 50 and 90% of full scale and with all three at VREFL + 512.5 LSB. Rows not met are
listed in `signoff/pending`.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| code error, 10/50/90% columns | +1 LSB | +1 LSB | +1 LSB | within 2 LSB | whole circuit |
| columns converted, range columns read | 3, 3 | 3, 3 | 3, 3 | 3, 3 | whole circuit |
| lock code; count there and one code below, half counts | 237; 2048, 2050 | 435; 2049, 2051 | 55; 2049, 2051 | window 2047 to 2049 | whole circuit |
| attempts of any run, spurious records | 1, 0 | 1, 0 | 1, 0 | 1, 0 | whole circuit |
| ramp deviation, 10/50/90%; one input | 0.327; 1.025 mV | 0.458; 0.991 mV | 0.295; 1.178 mV | at most 1.56 mV | ramp |
| supply error, 1 MHz | 0.214 mV p-p | 0.193 mV p-p | 0.241 mV p-p | at most 0.8 mV p-p | supply |
| supply error, 10 MHz (stretch) | 3.35 mV p-p | 3.05 mV p-p | 3.58 mV p-p | at most 0.8 mV p-p | supply |
| input-referred noise, .noise estimate (stretch) | 0.203 mV rms | 0.185 mV rms | 0.229 mV rms | at most 0.8 mV rms | noise |
| phase margin: OTA, V-to-I, reference buffer | 68.0, 100.7, 73.7 deg | 67.9, 110.1, 82.5 deg | 65.8, 92.6, 64.2 deg | at least 55 deg | stability |
| power, generator and one column | 0.826 mW | | | at most 1.0 mW | power |
| DAC DNL, 30 mismatch samples | -0.153 to +0.338 step | | | within 0.5 step | dac |
| comparator offset; calibration less start trip, sigma of 30 samples | 1.48 mV; 2.69 mV | | | reported | offset, extracted comparator |
| full-scale error, conversions 12 to 32, ten clock phases | -1.47 LSB | -1.44 LSB | -1.22 LSB | within 2 LSB | model |
| model against transistors, rise to count 1023, worst over the lock codes | +0.004% | -0.002% | -0.013% | within 0.2% | model |
| conversions to lock from power-up; from code 0, 511 | 10; 8, 9 | 9; 10, 11 | 9; 10, 11 | at most 12 | model |
| DNL, INL over 1024 codes | -0.031, +0.171 LSB | +0.032, -0.253 LSB | +0.032, +0.502 LSB | reported | model |
| logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | logic |
| setup and hold slack, slow and fast with 5% derate; violations | 4.78 ns, 0.124 ns; 0 | | | at least 0; 0 | flow |
| drawn ramp core | 90401 um2 | | | reported | layout |
| column comparator, 30 um pitch: code error of k = 102, 512, 921 | +0.09 LSB | +0.29 LSB | -0.43 LSB | within 2 LSB | trips, extracted |
| column power, armed; tripped with EN still high | 67.9 uW; 75.4 uW | | | reported | trips, extracted |
| drawn comparator, 30 x 216.65 um; row of three | 6499.5 um2; 19498.5 um2 | | | height at most 250 um | layout |

The logic's phase cases in Icarus (`tb/ashslope_ctrl_tb.sv`, `phases_typical`, `phases_slow`, `phases_fast`) move the
comparator delay across the clock period and let the passives drift across the window. Over the conversions whose
count lies in the window, the 90% input reads its code plus 0 or 1 and the full-scale error spreads from -1.45 to
-0.24 LSB at tt's passives, -1.45 to -0.24 at slow's and -1.47 to +0.09 at fast's. In the conversions where the drift
has carried the count out of the window, before the loop steps, the 90% input can read +2 and the full-scale error
reach -1.64 LSB. The column at VREFL + 1022.5 LSB reads 1022 or 1023 in every conversion of those cases; the logic
bench around the model found that right after a step of the clock phase that leaves the count at 2046 half counts
it reads 1021 for that one conversion.

`make top` (the schematic core, the logic driving the DAC from power-up) on the commit "Centred calibration window,
bracket search, held lock code with its neighbour, real-number model, logic bench, reset test and OpenROAD flow"
completed its 13 conversions at the first attempt, held code 234 from conversion 10 with 2049 half counts, and read
codes 103, 513 and 922 and 0, 1023 and 1023 in its last conversion. The extracted core needs about two codes more
than the schematic, because its wiring adds 31 fF from RAMP to VSUM to C_INT (`doc/design_notes.rst`).

The crossings of the specification's ranges, the model at the two ends of the DAC range, the reset margin (14.8 to
19.3 sigma), the calibration code under mismatch and the whole circuit and the model under mismatch are in
`doc/crossings.rst`, made by `make crossings`. At every crossing every row held and every whole-circuit run
completed at its first attempt with no spurious record. Under mismatch at tt the whole circuit's code error spread
from -3 to +5 LSB with column offsets uncorrected, three of ten samples needed a second ngspice attempt, and the
model's full-scale error spread from -5.0 to +4.6 LSB over the offset bench's 30 samples, which is listed in
`signoff/pending`. Those runs predate the drawn comparator and took the comparators from their schematic; `make
crossings` was not run again. On the drawn comparator the offset bench's 30 samples at tt spread the calibration less
start trip by 2.69 mV sigma (1.72 LSB) against 3.87 mV on the schematic (`doc/datasheet.rst`, section 8).


## 2 Use

Set-up and the main job (build the control logic for ngspice and run the whole circuit at the typical corner on the
schematic core, calibrating from power-up, a line as each conversion completes):

    make

Tests of the project's own code (measurement functions, the model's harness, the plot script, and the self-checking
bench of ashslope_ctrl in Icarus):

    make test

The other targets are listed below.

| Target | What it does |
|---|---|
| `make model` | builds the real-number model with ashslope_ctrl in Verilator (`build/model/Vmodel`) |
| `make logic` | the logic bench around the model and the Icarus reset test (`bench/logic.py`) |
| `make flow` | ashslope_ctrl through the kit's stock OpenROAD flow, and `doc/ctrl_layout.png` |
| `make layout`, `make snapshot` | the drawn ramp core as GDS in `build/gds/ramp_core.gds`, and `doc/ramp_core_layout.png` |
| `make linecap` | capacitance of the ramp line at the typical corner, total and to VDD, and the wiring per column that colload takes from the extracted comparator |
| `make plots` | the datasheet's plots from the last sign-off run (`PLOT_RUN`, default `build/signoff/ashslope`) |
| `make top-mismatch` | the whole circuit at tt in 10 fixed-seed mismatch samples |
| `make crossings` | every block's shortest bench and the whole circuit at the crossings of the specification's ranges, the model at the two ends of the DAC range, and the mismatch runs, written to `doc/crossings.rst` (several hours of one core, outside CI) |

`.ci/run` installs what is missing, builds everything from source, runs `make test` and then `signoff run` on each
configuration in `signoff/`.

## 3 Tools

The project needs ngspice 45 with Verilator d_cosim (vlnggen), Verilator 5, Icarus Verilog, Python 3 with numpy,
pytest and matplotlib, the IHP SG13G2 kit under PDK_ROOT, Magic 8.3 and KLayout 0.30 for the layout, OpenROAD with
Yosys and the OpenROAD flow scripts under FLOW_HOME for the control logic, and `signoff`, the project's sign-off
tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## 4 Layout

`layout/ramp_core.tcl` draws ramp_core in Magic from the kit's device generators and writes its own wires, and
`layout/extblock.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. The script holds every
schematic size it assumes in one table at its top, so a resized device (the Miller capacitor is
`size(miller.XC1)`, 36.5 um a side) is one edit there.

C_INT is placed at the bottom as four plates with their Metal5 bottom plates on RAMP and one TopMetal1 sheet over the
top plates on VSUM. The script fixes this orientation itself, because LVS accepts a MIM capacitor either way round.
Above it lie the four R_V units on their sides, then the NMOS rows and the PMOS rows. Every terminal rises on Metal2
to a Metal3 track of its net in the channel above its row, and every net that reaches more than one channel runs on a
Metal4 spine at the left edge, where the ports are labelled. Each transistor row carries a tap strip on its body net,
and each PMOS group its own n-well. The guard rings of the resistors are their substrate taps. The matched devices
are placed as listed in the table below (A and B are the two sides, D a dummy with every terminal on its rail).

| Devices | Arrangement |
|---|---|
| mirror 10:1, XMN1 to XMN10 (A) and XMN11 (B) | five rows DDADD, DAAAD, DABAD, DAAAD, DDADD |
| mirror 10:1 cascodes, ten units of XMNC1 (A) and XMNC2 (B) | AAAAABAAAAA |
| mirror 1:1, XMP1 and XMP2 (A), XMP3 and XMP4 (B) | DABBAD |
| OTA input pair, 24 units each of XM1 (A) and XM2 (B) | 12 A, 24 B, 12 A in three wells (TAIL, SHIFT, TAIL) |
| OTA fold sinks, 4 units each, and NMOS cascodes, 2 units each | ABBAABBA and ABBA |
| OTA PMOS load, 2 units each | ABBA |
| V-to-I amplifier input pair, 4 units each | ABBAABBA |

`layout/comparator.tcl` draws the column comparator, its level shifters included, in the same way and with its own
size table, 30 um wide (the column pitch) and 216.65 um high, 6499.5 um2. Five rails cross the cell on Metal5 from
edge to edge, so that cells abut into a row: VDDL 1 um wide centred 8.45 um above the bottom edge, VSS 2 um at 32.44,
VBIAS 1 um at 64.88, INP (the ramp line) 1 um at 101.47 and VDD 2 um at 125.9. INN enters at the top edge on
Metal4 (x = 12.0 um), and EN enters (x = 10.8 um) and TRIP leaves (x = 6.6 um) at the bottom edge on Metal4. The
logic and level shifters sit at the bottom near VDDL, the latch in the middle, the input pairs and their tails
above it, and the two rppd load pairs at the top. Full-swing logic nets (the enables, ready and the output latch)
keep 1.35 um from the bias, input and tail nets in a channel, and their spines keep 6 um from those nets' spines
wherever the two share a height, because an enable edge on vref, gpm or the tail gate moves the ramp line at every
power-down. The same script with `COMPARATOR_ROW=1` writes three cells abutted
(`doc/comparator_row_layout.png`), which the comparator's configuration checks for DRC and LVS as a cell of its own.
The comparator's matched groups are placed as below.

| Devices | Arrangement |
|---|---|
| preamplifier NMOS pair, four units each of XMN1 (A) and XMN2 (B) | DABBAABBAD, dummies on VSS |
| preamplifier PMOS pair, four units each of XMP1 (A) and XMP2 (B), in one well with the current switch XMP7 (C) | DABBAABBADCC, dummies on the well's net sp |
| latch NMOS inputs, two units each of XML1 (A) and XML2 (B) | DABBAD, dummies on VSS |
| latch PMOS inputs, two units each of XML4 (A) and XML5 (B) | DABBAD, dummies on the well's net sq |
| rppd loads of each pair, XRN and XRP, 17 legs of 27.36 um each across the pitch | legs of the two sides interleaved from the bottom as D A B A B ... A B D, dummy legs on VSS |

The MIM cells are made with `gencell_makecell`, because the parameter check that `gencell` applies limits a side to
30 um. A planted fault (`tests/faults/mirror_unit_on_output_side.patch`) draws one input unit of the 10:1 mirror on
its output side, and LVS must find it.

The control logic is placed and routed by the kit's stock OpenROAD flow (`flow/run.sh`) at the slow and fast
corners of the standard cells with a 5% derate, in a die of 260 um a side (`doc/ctrl_layout.png`). The flow's own
failures and fixes are in section 4 of `doc/design_notes.rst`.

## 5 Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | ashslope_ctrl, synthesisable SystemVerilog |
| model/ | real-number model of DAC, ramp and comparators, its harness and the logic bench around it |
| bench/ | ngspice decks, the whole-circuit runner, the model and logic benches, the d_cosim shell and the measurements |
| tb/ | Icarus benches of the control logic: self-checking cases and the reset test |
| flow/ | OpenROAD flow configuration, constraints and script of ashslope_ctrl |
| tests/ | pytest cases, the logic bench's parameter files (cases/) and the planted faults (faults/) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | Magic scripts of the drawn ramp core and comparator, their EXTBlock step and the picture script |
| doc/ | datasheet, design review, design notes, crossings, the plot script and the pictures |

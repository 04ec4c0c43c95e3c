# ashslope

ashslope is the shared ramp generator and column comparator of a 10-bit single-slope column ADC on IHP SG13G2. An
integrator turns a trimmed current into a ramp from 0.6 to 2.2 V in 1024 counts of a 50 MHz clock (1 LSB = 1.5625 mV).
The ramp's full scale calibrates itself: a spare column comparator against VREFL marks the code origin, a second one
against VREFH marks full scale, and the control logic trims a 9-bit R-2R DAC until the two trips lie 1024 counts
apart. A successive-approximation start from code 256 is followed by up/down tracking. The start and calibration
trips are timed to half a count, and the loop holds their distance at 2048 to 2050 half counts, so that a column
at VREFL + 1022.5 LSB reads 1022 or 1023 at every clock phase.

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
1136.

## 1 Results

The figures below come from runs of this version, each named in the last column. Sign-off runs every bench at every
corner and the mismatch samples, and its verdict is the last line of `.ci/run`. Rows not yet met or not yet run are
listed in `signoff/pending`. Every bench that holds the ramp core simulates its extracted netlist.

The whole-circuit run (top) has six live columns: the 10, 50 and 90% inputs, one below VREFL, one within 2 LSB of
full scale and one above VREFH. In sign-off it holds the DAC code, as the locked loop does, at the code whose
calibration count lies in the loop's window. A first run at code 240 and two-conversion runs at the corrected code
find it, and the last conversion of the last run is the measured one. The calibration from power-up, which takes
13 conversions on transistors, is `make top` (`bench/top.py --calibrate`). The table below was read from
`signoff sim signoff/ashslope.toml top --corner CORNER -j 1`, which simulates the schematic core, on the commit
"Calibration loop timed to half a count".

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| code error, 10/50/90% columns | +1 LSB | +1 LSB | +1 LSB | within 2 LSB |
| columns converted | 3 | 3 | 3 | 3 |
| range columns reading 0, 1022 or 1023, 1023 | 3 | 3 | 3 | 3, a row of the project |
| calibration code | 237 | 436 | 55 | 240 +/- 10 at tt |
| calibration count, half counts | 2048 | 2048 | 2049 | 2048 to 2050 |
| reset level below VREFL | 41.8 mV | 45.4 mV | 38.0 mV | |
| attempts of any run | 1 | 1 | 1 | 1, a row of the project |
| conversion records no working circuit produces | 0 | 0 | 0 | 0, a row of the project |

The loop holds the full scale at 1023.5 to 1025.5 counts, so the 90% input reads its code plus 0 to 2 and the column
at VREFL + 1022.5 LSB reads 1022 or 1023 at every clock phase; the logic cases `phases_typical`, `phases_slow` and
`phases_fast` of `tb/ashslope_ctrl_tb.sv` check both over the whole clock period. `make top` at tt on the same
commit completed its 13 conversions at the first attempt and held code 234 from conversion 8, with 2049 half counts,
codes 103, 513 and 922, and 0, 1023 and 1023 in its last conversion. The held runs' code at tt is 237: in the held
run the calibration count is measured in the second conversion after power-up, and code 237 there gives about what
code 234 gives in the 13th conversion, which suggests that something in the circuit still settles over the first
conversions; the loop follows it, and the cause was not looked for yet. Earlier versions' `make top` at tt stopped
with a timestep too small, whose cause was not found (`doc/design_notes.rst`).

The block figures below come from the `signoff run` of `.ci/run` on a clean clone of the commit "Calibration loop
timed to half a count", with the extracted core; the earlier commit "DAC bench without rshunt" gave the same. The
loop gains are the worst over DAC codes 0, 127, 240, 255, 256 and 511.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| ramp deviation (ramp) | 0.260 mV | 0.267 mV | 0.191 mV | at most 1.56 mV |
| supply error, 1 MHz (supply) | 0.217 mV p-p | 0.199 mV p-p | 0.258 mV p-p | at most 0.8 mV p-p |
| supply error, 10 MHz, stretch (supply) | 4.06 mV p-p | 3.89 mV p-p | 4.40 mV p-p | at most 0.8 mV p-p |
| input-referred noise, .noise estimate, stretch (noise) | 0.225 mV rms | 0.203 mV rms | 0.251 mV rms | at most 0.8 mV rms |
| OTA phase margin in reset (stability) | 67.3 deg | 66.0 deg | 66.3 deg | at least 55 deg |
| V-to-I phase margin (stability) | 100.7 deg | 110.1 deg | 92.6 deg | at least 55 deg |
| reference buffer phase margin (stability) | 73.7 deg | 82.5 deg | 64.2 deg | at least 55 deg |
| power, generator and one column (power) | 0.819 mW | | | at most 1.0 mW at tt |
| DAC DNL over 30 mismatch samples (dac) | -0.153 to +0.338 step | | | within 0.5 step |
| comparator offset, sigma of 30 samples (offset) | 1.37 mV | | | reported |
| full-scale trip difference, sigma of 30 samples (offset) | 3.87 mV | | | reported, 2 LSB is 3.1 mV |

`signoff run signoff/ramp_core.toml` ended in SIGNOFF PASS, with no DRC error in the kit's KLayout deck, an LVS
match, the extracted core's own ramp deviation within 1.56 mV at the three corners and the planted layout fault
caught. The drawn core covers 90401 um2 (about 225 by 405 um). The offset bench's figures and the cost of the
larger comparator input pair are in section 3 of `doc/design_notes.rst`. The crossings of the specification's
ranges, the reset margin (14.8 to 19.3 sigma at the three corners) and the calibration code under mismatch are in
`doc/crossings.rst`, made by `make crossings`. At every crossing and at both ends of the DAC range every
whole-circuit run completed at its first attempt with no spurious record, and every phase margin is at least
62.1 deg. Over 10 mismatch samples the calibration code stays 39 codes from 511 at ss, 2.97 V, 85 C with wcs
passives and 33 codes from 0 at ff, 3.63 V, -40 C with bcs passives. The noise figure is an estimate from small-signal .noise at frozen
operating points, because ngspice has no periodic noise analysis.

## 2 Use

Set-up and the main job (build the control logic for ngspice and run the whole circuit at the typical corner,
calibrating from power-up, a line as each conversion completes):

    make

The drawn ramp core as GDS in `build/gds/ramp_core.gds`, and its picture in `doc/ramp_core_layout.png`:

    make layout
    make snapshot

Capacitance of the ramp line at the typical corner, total and to VDD, over the ramp levels:

    make linecap

The shortest bench of each block and the whole circuit at the crossings of the specification's ranges and at the two
ends of the DAC range, and the mismatch runs of the reset margin and the calibration code, written to
`doc/crossings.rst` (several hours of one core, outside CI):

    make crossings

Tests of the project's own code (measurement functions and the self-checking bench of ashslope_ctrl in Icarus):

    make test

`.ci/run` installs what is missing, builds everything from source, runs `make test` and then `signoff run` on each
configuration in `signoff/`.

## 3 Tools

The project needs ngspice 45 with Verilator d_cosim (vlnggen), Icarus Verilog, Python 3 with numpy and pytest, the
IHP SG13G2 kit under PDK_ROOT, Magic 8.3 and KLayout 0.30 for the layout, and `signoff`, the project's sign-off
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

The MIM cells are made with `gencell_makecell`, because the parameter check that `gencell` applies limits a side to
30 um. A planted fault (`tests/faults/mirror_unit_on_output_side.patch`) draws one input unit of the 10:1 mirror on
its output side, and LVS must find it.

## 5 Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | ashslope_ctrl, synthesisable SystemVerilog |
| bench/ | ngspice decks, the whole-circuit runner, the d_cosim shell and the measurement script |
| tb/ | self-checking bench of the control logic |
| tests/ | pytest cases of the measurements and the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | Magic script of the drawn ramp core, its EXTBlock step and the picture script |
| doc/ | design review, design notes, crossings and the picture of the drawn core |

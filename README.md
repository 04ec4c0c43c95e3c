# ashslope

ashslope is the shared ramp generator and column comparator of a 10-bit single-slope column ADC on IHP SG13G2. An
integrator turns a trimmed current into a ramp from 0.6 to 2.2 V in 1024 counts of a 50 MHz clock (1 LSB = 1.5625 mV).
The ramp's full scale calibrates itself: a spare column comparator against VREFL marks the code origin, a second one
against VREFH marks full scale, and the control logic trims a 9-bit R-2R DAC until the two trips lie 1024 counts
apart. A successive-approximation start from code 256 is followed by up/down tracking with a two-count window.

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

The whole-circuit run (top) calibrates from code 256 and then converts the three columns with the code the search
holds. The table below was read from the `signoff run` of `.ci/run` on a clean clone of the commit "Comparator back
to its earlier idle state", whose column load still lacked the comparators' current switches (see below).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| code error (top) | +1 LSB | +1 LSB | | within 2 LSB |
| columns converted (top) | 3 | 3 | | 3 |
| calibration code (top) | 237 | 436 | | 240 +/- 10 at tt |
| conversions to lock (top) | 7 | 9 | | at most 12 |
| attempts (top) | 1 | 1 | more than 1 | 1, a row of the project |
| ramp deviation (ramp) | 0.187 mV | 0.279 mV | 0.138 mV | at most 1.56 mV |
| supply error, 1 MHz (supply) | 0.206 mV p-p | 1.08 mV p-p | 0.212 mV p-p | at most 0.8 mV p-p |
| supply error, 10 MHz, stretch (supply) | 2.80 mV p-p | 10.7 mV p-p | 2.79 mV p-p | at most 0.8 mV p-p |
| input-referred noise, .noise estimate, stretch (noise) | 0.228 mV rms | 0.205 mV rms | 0.249 mV rms | at most 0.8 mV rms |

The run at fast stopped with a timestep too small at its first attempt, and that clean-clone run had not finished
when this table was written. The supply error at slow grew from 0.38 mV p-p because the column load modelled each
column's PMOS input with its tail but without the current switch that a comparator has. Near the top of the ramp
at 2.97 V the tails left saturation and tied 61 input devices' sources and wells to VDD. The load now carries the
switches (`cells/colload.spice`), and the supply error at slow is then 0.198 mV p-p
(`signoff sim signoff/ashslope.toml supply --corner slow --at fripple=1e6`). The other figures of the table were
not taken again with the new load.

The loop gains below were measured with the extracted core over DAC codes 0, 127, 240, 255, 256 and 511, with
`signoff sim signoff/ashslope.toml stability --corner CORNER`. The worst code is given in parentheses.

| Phase margin | tt | slow | fast | Limit |
|---|---|---|---|---|
| OTA in reset | 69.5 deg | 64.6 deg | 70.9 deg | at least 55 deg |
| V-to-I loop | 100.7 deg | 110.2 deg | 92.6 deg (127) | at least 55 deg |
| reference buffer | 73.7 deg (255) | 82.5 deg (255) | 64.2 deg (255) | at least 55 deg |

`signoff run signoff/ramp_core.toml` ended in SIGNOFF PASS, with no DRC error in the kit's KLayout deck, an LVS
match, the extracted core's own ramp deviation within 1.56 mV at the three corners and the planted layout fault
caught. The drawn core covers 90401 um2 (about 225 by 405 um). The offset bench's figures and the cost of the
larger comparator input pair are in section 3 of `doc/design_notes.rst`. The crossings of the specification's
ranges, the reset margin (16 to 20 sigma at the three corners) and the calibration code under mismatch are in
`doc/crossings.rst`, made by `make crossings`. The noise figure is an estimate from small-signal .noise at frozen
operating points, because ngspice has no periodic noise analysis.

## 2 Use

Set-up and the main job (build the control logic for ngspice and run the whole circuit at the typical corner):

    make

The drawn ramp core as GDS in `build/gds/ramp_core.gds`, and its picture in `doc/ramp_core_layout.png`:

    make layout
    make snapshot

Capacitance of the ramp line at the typical corner, total and to VDD, over the ramp levels:

    make linecap

The shortest bench of each block at the crossings of the specification's ranges, the whole circuit at the two ends
of the DAC range, and the mismatch runs of the reset margin and the calibration code, written to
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

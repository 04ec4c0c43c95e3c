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

The figures below were printed by `signoff sim signoff/ashslope.toml BENCH --corner CORNER` on the schematic
netlists, one bench at one corner, with nominal devices unless stated. Those marked CI come from the `signoff run` of
`.ci/run` on a clean clone, which runs every bench at every corner and the mismatch samples, took 21 minutes on 8
cores and ended in SIGNOFF OPEN. Rows not yet met or not yet run are listed in `signoff/pending`.

The whole-circuit run (top) calibrates from code 256 and then converts the three columns with the code the search
holds.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| code error (top) | +1 LSB | +1 LSB | +1 LSB | within 2 LSB |
| columns converted (top) | 3 | 3 | 3 | 3 |
| codes at 10, 50 and 90% (top) | 103, 512, 921 | 103, 513, 921 | 103, 512, 921 | 102, 512, 921 ideal |
| calibration code (top) | 235 | 433 | 54 | 240 +/- 10 at tt |
| c_start (top) | 33 | 35 | 31 | reported |
| reset level against VREFL (top) | -41.9 mV | -45.6 mV | -38.3 mV | reported |
| conversions to lock (top) | 7 | 8 | 8 | at most 12 |
| ramp deviation (ramp) | 0.166 mV | 0.159 mV | 0.181 mV | at most 1.56 mV |
| supply error, 1 MHz (supply) | 0.192 mV p-p | 0.380 mV p-p | 0.102 mV p-p | at most 0.8 mV p-p |
| supply error, 10 MHz, stretch (supply, CI) | 3.38 mV p-p | 4.12 mV p-p | 1.57 mV p-p | at most 0.8 mV p-p |
| OTA phase margin in reset (stability) | 76.2 deg | 75.1 deg | 75.4 deg | at least 55 deg |
| V-to-I phase margin (stability) | 83.3 deg | 88.3 deg | 78.9 deg | at least 55 deg |
| refbuf phase margin (stability) | 64.5 deg | 71.1 deg | 58.2 deg | at least 55 deg |
| power, generator plus one column (power) | 0.833 mW | | | at most 1.0 mW |
| input-referred noise, .noise estimate, stretch (noise, CI) | 0.228 mV rms | 0.207 mV rms | 0.249 mV rms | at most 0.8 mV rms |
| DAC DNL, nominal devices (dac) | 0.064 step | | | within 0.5 step |
| comparator trip at 1.4 V and delay (offset) | 1.40 mV, 81.1 ns | 1.12 mV, 75.5 ns | 1.44 mV, 80.9 ns | reported |
| equivalent trip spread over 0.6 to 2.2 V, and bow at 1.4 V (offset) | 1.31, 0.07 mV | 0.82, 0.41 mV | 1.59, -0.59 mV | 0.78 mV budget |
| comparator offset, sigma of 30 mismatch samples (offset) | 1.48 mV | | | reported |
| full-scale trip, sigma of 30 mismatch samples, stretch (offset) | 3.66 mV | | | reported |

The top run at tt took 6.7 minutes of one thread. One sample of the offset bench takes about 25 s. The DAC's DNL over 30 mismatch samples at tt (dac) was within
-0.153 and +0.338 step. At the crossings of the slow corner with 85 C and of the fast corner with -40 C, the ramp's
trim search needed codes 459 and 37 (ramp, `--at temp=85` and `--at temp=-40`). The ramp and supply runs find their
code by a trim search of the generator with its two spare comparators. The noise figure is an estimate from small-
signal .noise at frozen operating points, because ngspice has no periodic noise analysis. The real-number model, the
logic's flow and reset test and the datasheet are not built yet and are listed in `signoff/pending`.

The ramp core is now drawn (section 4), and every bench that holds it simulates its extracted netlist. The table
above was made with the schematic core and its estimated wire loads. The runs in the table below were repeated with
the extracted core, one bench at one corner, and the core bench belongs to `signoff/ramp_core.toml`.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| core ramp deviation, extracted core alone (core) | 0.145 mV | 0.156 mV | 0.185 mV | at most 1.56 mV |
| DAC voltage found by the core bench's trim (core) | 0.471 V | 0.565 V | 0.386 V | 0.360 to 0.5995 V |
| ramp deviation (ramp) | 0.148 mV | 0.159 mV | 0.181 mV | at most 1.56 mV |
| calibration code found by the trim (ramp) | 238 | 436 | 55 | 240 +/- 10 at tt |
| OTA phase margin in reset (stability) | 69.5 deg | 64.6 deg | 71.0 deg | at least 55 deg |
| V-to-I phase margin (stability) | 81.3 deg | 86.2 deg | 76.9 deg | at least 55 deg |
| refbuf phase margin (stability) | 64.5 deg | 71.0 deg | 58.1 deg | at least 55 deg |

`signoff run signoff/ramp_core.toml` ended in SIGNOFF PASS, with no DRC error in the kit's KLayout deck, an LVS
match, the core bench at the three corners and the planted layout fault caught by LVS. The drawn core covers
90401 um2. The OTA's phase margin in reset is about 8 degrees lower with the extracted core than with the schematic
core, which gave 77.2 deg at tt (stability, `--schematic`).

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

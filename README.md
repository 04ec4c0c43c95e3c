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
logic's flow and reset test, the drawn ramp core and the datasheet are not built yet and are listed in
`signoff/pending`.

## 2 Use

Set-up and the main job (build the control logic for ngspice and run the whole circuit at the typical corner):

    make

Capacitance of the ramp line at the typical corner, total and to VDD, over the ramp levels:

    make linecap

Tests of the project's own code (measurement functions and the self-checking bench of ashslope_ctrl in Icarus):

    make test

`.ci/run` installs what is missing, builds everything from source, runs `make test` and then `signoff run` on each
configuration in `signoff/`.

## 3 Tools

The project needs ngspice 45 with Verilator d_cosim (vlnggen), Icarus Verilog, Python 3 with numpy and pytest, the
IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | ashslope_ctrl, synthesisable SystemVerilog |
| bench/ | ngspice decks, the whole-circuit runner, the d_cosim shell and the measurement script |
| tb/ | self-checking bench of the control logic |
| tests/ | pytest cases of the measurements and the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

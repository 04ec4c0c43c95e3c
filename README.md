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

The figures below were printed by `signoff sim signoff/ashslope.toml BENCH --corner tt` on the schematic netlists at
the typical corner. Slow and fast corners and mismatch samples are run by `signoff run` in CI. Rows not yet met or
not yet run are listed in `signoff/pending`.

| Row | Figure | Limit | Run |
|---|---|---|---|
| ramp_linearity | 0.158 mV (code 235, c_cal 1023.6) | at most 1.56 mV | ramp, tt |
| supply_rejection, 1 MHz | 0.273 mV p-p | at most 0.8 mV p-p | supply, tt |
| supply_rejection_10mhz (stretch) | 3.41 mV p-p | at most 0.8 mV p-p | supply, tt |
| ota_phase_margin | 77.7 deg | at least 55 deg | stability, tt |
| vtoi_phase_margin | 83.3 deg | at least 55 deg | stability, tt |
| refbuf_phase_margin | 64.5 deg | at least 55 deg | stability, tt |
| dac_dnl (nominal devices) | 0.064 step | within 0.5 step | dac, tt, no mismatch |
| comparator trip level at 1.4 V | 2.06 mV, delay 106 ns | reported | offset, tt, no mismatch |

The whole-circuit run (top), the power bench, the noise estimate, the model, the logic flow and the drawn core are
not yet signed off.

## 2 Use

Set-up and the main job (build the control logic for ngspice and run the whole circuit at the typical corner):

    make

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

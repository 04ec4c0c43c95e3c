# Real-number model

`ashslope_model.sv` describes the calibration DAC, the ramp and the comparators with real numbers, and
`ashslope_params.sv` reads their parameters from a text file. The model is event-driven: at each release it
computes every armed comparator's trip time from the ramp's equation and schedules the trip, so a conversion
of 512 columns costs about 10 ms in Verilator. Time is kept to 1 ps, 0.00005 LSB of the ramp.

## Equations

The DAC gives VDAC from a table of 512 codes. The ramp current is IR = k_mirror (VDAC - vtoi_offset) / r_v, and
the ideal rise after the release is u = (IR / c_int) (t - t_release). The ramp sits at reset_level while it is
held, and after the release it is reset_level + release_step + u + bend2 u^2 + bend3 u^3. The code is read at the
release, so each ramp keeps its slope. A comparator with level L trips delay(L) after the ramp reaches
L + trip(L), where trip and delay are given at VREFL, midway and VREFH and interpolated through the three points.
A comparator armed while the ramp already lies above that trips delay(L) after the arming, and its output falls
as soon as its enable falls.

## Parameter file

One entry a line, and `#` starts a comment. Every entry must be present once, and the run stops with a message
on a missing, repeated, unknown or garbled entry or an incomplete DAC table.

    period_ns     20
    vrefl         0.6
    vrefh         2.2
    vdac          CODE VOLTS        512 lines, codes 0 to 511
    k_mirror      0.1
    r_v           47250
    vtoi_offset   0.0
    c_int         12.8e-12
    reset_level   0.56
    release_step  0.0
    bend2         0.0
    bend3         0.0
    comparator    NAME  TRIP_MV_0P6 TRIP_MV_1P4 TRIP_MV_2P2  DELAY_NS_0P6 DELAY_NS_1P4 DELAY_NS_2P2

NAME is `start`, `cal` or `column`, and `columnK` overrides column K alone. The logic bench's files in
`tests/cases/` are written by `tests/cases/logic_params.py`.

## Harness

`model_tb.sv` runs ashslope_ctrl with 512 columns and the model. It is built by

    verilator --binary --timing -j 0 -Wno-fatal --timescale 1ns/1ps --top-module model_tb \
      --Mdir build/model/obj -o Vmodel model/ashslope_params.sv model/ashslope_model.sv model/model_tb.sv \
      rtl/ashslope_ctrl.sv

and takes these arguments:

| Argument | Meaning |
|---|---|
| `+params=FILE` | parameter file, required |
| `+conversions=N` | conversions to run; required without `+settle`, otherwise the settling ones and those the list needs |
| `+inputs=FILE` | column inputs in volts, one a line |
| `+settle=N` | spread the list over the conversions after the first N, 512 columns a conversion |
| `+codes=FILE` | a line a conversion: its number, then the codes of the columns it converted |
| `+sweep=FILE` | in a sweep, a line a column: its input in volts and its code |
| `+release_delay_ns=X` | delay from the logic's ramp_reset edges to the ramp, 0 by default |
| `+start_code=K` | code written once into the logic's DAC register before the first release |

Without `+settle` every conversion converts the whole list, which must fit in the columns. The logic is held in
reset for three periods. For each conversion the harness prints, after the logic's decision,

    model ramp N start_ns T v_start V1 v_end V2 rise_1023 U
    model conversion N dac D start S cal C half H tripped T tracking K window W rejected R rise_1023 U

where `dac` is the code of the conversion's ramp, the other fields are the logic's record and its state after
the decision, `start_ns` is the start comparator's trip after the release and `rise_1023` is the ramp's rise
from the start trip over 1023 periods, V2 - V1. A ramp whose start comparator did not trip prints `model ramp N
untripped` and `rise_1023 nan`. The last line is `model done N`.

## Logic bench

`logic_tb.sv` runs ashslope_ctrl with 8 columns around the model and checks the sequence, the records against
the model's trip times, the search and tracking decisions and the codes. `bench/logic.py` builds it and the
Icarus reset bench `tb/ashslope_ctrl_reset_tb.sv` in `$SIGNOFF_DIR` (`build/logic` when unset), runs every case
and prints `failures = N` and `reset_unknowns = N`.

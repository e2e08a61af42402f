# Model agreement on the phase step

The row model_agreement compares the transistor run's response to its start error with the
real-number model's response to a phase step of the same size. Its figure is the largest difference
of the two phase-error sequences over the transistor run's compared cycles, as a percentage of the
step (the transistor run's first error).

## How the loop bench runs the model

The model's parameters come from runs that the loop bench makes at the corner anyway, plus two
short block runs of bench model's own decks, run beside the coarse fit on the core it leaves idle.

| Parameter | Source |
|---|---|
| `dco_mhz`, lock band | the preset fit's line at its two codes, and the coarse fit's codes 128, 256 and 384 scaled to meet that line at the lock point (the coarse fit reads the DCO early in its creep) |
| `dco_mhz`, other bands | the band scan at code 256 with the same scale, and codes 0 and 511 in the lock band's shape |
| `divider_delay_ps` | the divider at N = 16 (`benches/model_divider.sp`), written for every N |
| `pd_offset_ps`, `pd_threshold_ps` | the detector at the corner's keeper code (`benches/model_pd.sp`), written for every code |
| `ref_jitter_ps`, `dco_jitter_ps` | 0, as in the noiseless transistor run |

The case `model/cases/phase_step.case` starts the model cold at N = 16 with calibration skipped,
the keeper code written and the acquisition gear held (CTRL = 5), so that it locks in the same gear
as the transistor run's logic. At 300 us, long after lock (about 174 us), the DCO is pulled off by a
drift for 9 ns inside one reference cycle, which moves the next fb edge by the step and nothing
else. A first run without the drift gives the error that the step is added to, so both sequences
start from the transistor run's first error. The model's DCO takes a new frequency at the start of
its next period, so the step lands within one DCO period's worth of drift (0.9 ps off at fast). The
bench checks that the model is locked in the lock band and in the acquisition gear at the step.

## Results

| Run | Step | Figure | Transistor run, cycles 0 to 10 (ps) | Model (ps) |
|---|---|---|---|---|
| typical, commit eb71473 | 28.3 ps | 158% | 28.3, 31.0, 17.7, -10.7, -35.9, -43.9, -40.8, -29.7, 0.2, -4.6, -8.1 | 28.3, 19.9, 5.8, 4.2, 2.5, 0.8, -0.8, -2.5, -1.8, -0.2, 0.5 |
| fast, commit eb71473 | 41.9 ps | 66% | 41.9, 49.0, 36.9, 16.9, -3.3, -7.6, -6.6, -5.5, -4.4, -3.3, -2.2 | 41.0, 30.8, 9.3, -0.6, 0.4, -0.9, -2.7, -1.6, -0.6, 0.4, 1.5 |

The row is not met. The sequences differ in two ways.

- The model corrects half a cycle early. Its DCO follows the logic's code as soon as the logic
  changes it, after the falling edge of ref, while the analog top's register bank captures the code
  at the next rising edge and the DAC then settles over about 2.5 ns (the DCO note on the code
  path). At typical the model's second error is already 8 ps smaller, while the transistor run's
  grows by 2.7 ps (at fast 10 ps smaller against 7 ps larger). A register on the rising edge of
  ref in front of the model's DCO would remove this part.
- The transistor run stays saturated for three cycles at both corners, and at typical it then
  overshoots to 44 ps early, while the model leaves saturation after one or two cycles and
  settles without overshoot. Three things can add to
  this and were not separated: the DCO's creep (it keeps speeding up for tens of nanoseconds after
  the ring starts, see the note on the DCO's creep, and fb moved 13 ps later over the two cycles
  between the capture of its time and the release), the detector's levels in the loop against
  its fit at a 4 ns compare period, and the settling of the code path.

The first lies in the model's harness (`model/rufous_model_top.sv`), which the loop bench does not
change. The model's parameters and the comparison are the loop bench's own.

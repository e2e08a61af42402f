# Loop logic

The loop logic (`rtl/rufous_logic.sv`) sits inside the whole logic (`rtl/rufous_tick_logic.sv`, see
the sequencer note) and turns the detector's thermometer outputs into the DCO's band
and code. Every flop in it changes on the falling edge of `ref_in`, 5 ns after the edges that the
detector compared. The filter and the sigma-delta modulator then work through the second half of the
cycle, and the register bank beside the DAC captures band and code on the next rising edge. The code
that a comparison produces therefore governs the DCO from one reference cycle after that comparison,
and the gains below are designed for exactly that latency.

## Detector value

The detector value is `d = +(0.5 + m)` LSB when `up[0]` is set (ref came first, so fb is late and the
code must rise), with `m` the number of `up[3:1]` set, and `d = -(0.5 + m)` from `dn[3:1]` otherwise.
The logic carries `2d` (odd, -7 to +7). At `|d| = 3.5` the detector is saturated.

## Loop filter

The filter is proportional plus integral, `code = I + Kp d` with `I += Ki d` every cycle. The integral
is held in code units with 15 fractional bits (Q9.15), and the filter's output word has six
fractional bits (Q9.6), which the modulator dithers onto the 9-bit code.

The gains are given as loop gains, the share of a phase error that the loop takes back in one
reference cycle, in units of 2^-16 (`GAIN_P_ACQ`, `GAIN_I_ACQ`, `GAIN_P_TRK`, `GAIN_I_TRK`). The
filter turns them into code words (2^-14 code per LSB) with the DCO slope of the table entry that was
loaded last (`preset_gain`, the fraction of frequency a code in 2^-24, as the sequencer's table stores
it):

    K = g * LSB / (slope * T_ref)        g_i = g_p^2 / 8

After every load it divides `2^38 LSB / T_ref` by the slope once, in a restoring divider of its own
(the sequencer's design, 16 reference cycles), and multiplies the quotient by the four gains. Until the division is done the
previous words stay, and a load during a division drops that result and divides again. Reset gives
the words of the nominal slope `SLOPE_NOMINAL` (570 ppm a code), and so does a load with no slope (0),
which is what band search gives. The division never sits in the detector's path.

| Gear | g_p | g_i | Closed-loop -3 dB | Phase margin | Gain margin | Peaking |
|---|---|---|---|---|---|---|
| acquisition | 0.25 | 0.0078 | 8.5 MHz | 58 deg | 11.3 dB | 1.0 dB |
| tracking | 0.17 | 0.0036 | 4.6 MHz | 66 deg | 14.7 dB | 0.8 dB |

These figures come from the discrete-time loop with one cycle of latency and a code path that moves
the phase of a code step partly into the following cycle, `L(z) = g (Kp + Ki / (1 - 1/z)) ((1 - a) z^-2
+ a z^-3) / (1 - 1/z)`, with `a = 0.23` at typical (the settling time constant and the divider's
delay over 10 ns). Over the corners `a` runs from 0.18 to 0.30 and moves the acquisition gear by
0.3 MHz and 1 degree. The model's loop sees the detector's gain near lock, which differs from one LSB
per 8 ps with the phase noise, and the note on the model's bandwidth gives what it reads.

While the detector is saturated the proportional term is replaced by a fixed offset of
`SLEW_CODES = 4` codes in the direction of the sign (22 ps a cycle at nominal gain). The integral goes
on integrating the saturated value at `SATURATED_GAIN = 2` times its gain (0.077 code a cycle in
acquisition at the nominal slope), but it moves at most 4 codes from where a saturated run of
one sign began. A run ends at a sample below saturation or at a change of sign, and the next run may
move another 4 codes. The integral can therefore absorb an entry error within the slew, but never
winds up far past lock while the phase is out of the detector's range. A larger frequency error is
left to the counter.

The saturated gain was 1 at first. In the logic bench's retarget_slow case (entry 4 codes slow, first
fb edge 833 ps late) the slew then only just held the entry's error, the integral took most of the
run to learn it, and the loop left saturation about a code short and rang between 8 and 20 ps: the
phase settled at 1.96 us and `locked` rose at 2.40 us, past the 2 us of the retarget row. With twice
the gain while saturated it settles at 1.00 us and locks at 1.37 us, and the four entry cases of
retarget_entries lock within 1.56 us. Small retargets overshoot a little more (retarget_drift locks
0.87 and 0.76 us after its writes, against 0.64 and 0.68), and the gain outside saturation, which
sets the bandwidth, is unchanged. Every sum (integral, integral plus proportional, modulator) clamps at 0 and 511 and never wraps.
The modulator only adds its carry, so it needs the clamp at 511 alone.

The integral stays in code units when the gear changes, so a shift alters only the gains, the average
code stays where it was, and no phase step follows. The filter moves to tracking `TRACK_AFTER = 32`
cycles after lock, or at once when `track` is asserted. `hold_acquisition` keeps it in acquisition, and
loss of lock returns it there.

## Lock detector

`locked` rises once the last 32 samples hold at most 16 saturated samples, the saturated samples of
one sign outnumber those of the other by at most 8, and the detector values (in half LSB, +-1 to +-7)
add up to at most 128 either way. It falls after 64 saturated samples in a row of one sign. The
sequencer note gives the reasons for these limits.

## Reset and presets

While `rst_n` is low the outputs show the presets directly: band, the integer part of the preset code,
the divider bits for `preset_n` and the keeper code. Every falling edge in reset loads the presets into
the filter (integral = preset code with its fraction, modulator residue = 0). The loop runs from the
first falling edge after `rst_n` rises, so `rst_n` must be low over at least one falling edge.

The divider program is `N = 8 + 4 p[2] + 2 p[1] + p[0]` with `n16 = 0`, or `N = 16` with `n16 = 1`
and `p = 0`. `preset_n` outside 8 to 16 is clamped.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_in | input | 1 | 100 MHz reference, every flop on its falling edge |
| rst_n | input | 1 | reset, low loads the presets |
| up | input | 4 | detector, ref first (thermometer) |
| dn | input | 4 | detector, fb first (thermometer) |
| hold_acquisition | input | 1 | stay in the acquisition gear |
| track | input | 1 | go to the tracking gear now |
| preset_band | input | 3 | band while in reset |
| preset_code | input | 15 | code while in reset, Q9.6 |
| preset_n | input | 5 | divide ratio N, 8 to 16 |
| preset_keeper | input | 4 | keeper code |
| preset_gain | input | 16 | DCO slope of the loaded entry, 2^-24 a code, 0 for none; taken at every load |
| load_request | input | 1 | load the presets at this falling edge, as in reset |
| open_loop | input | 1 | hold the integral, no proportional term |
| code_step | input | 6 | signed codes added to the word (calibration step) |
| clear_lock | input | 1 | restart the lock detector from an empty window |
| hold_off | input | 1 | no loss of lock from a saturated run |
| band | output | 3 | DCO band |
| code | output | 9 | DCO code after the modulator |
| p | output | 3 | divider program |
| n16 | output | 1 | divide by 16 |
| keeper | output | 4 | keeper code |
| locked | output | 1 | lock status |
| tracking | output | 1 | 1 in the tracking gear |
| d2 | output | 4 | twice the detector value, signed |
| integral_code | output | 9 | integer part of the integral |
| integral_word | output | 15 | integral, Q9.6 |
| magnitude, saturated, lead | output | 2, 1, 1 | decoded detector sample |
| lost | output | 1 | 64 saturated samples of one sign, not held off |

## d_cosim wrapper

`rtl/cosim/rufous_logic_cosim.sv` packs the ports into vectors for ngspice's d_cosim, and ties the
sequencer's inputs (`load_request`, `open_loop`, `code_step`, `clear_lock`, `hold_off`) to 0. The Verilator
shim of ngspice sets and reads port bits with a 32-bit shift, so no port may be wider than 32 bits,
and the inputs take three vectors. `preset_gain` comes from the `slope` vector, which the loop bench
sets to the table's slope at its preset, so the transistor runs use the gains that a table entry
would give there. Verilator orders ports by width, so d_cosim sees `control` first, then `slope` and
then `preset`, and `make logic` fails if the generated port list ever differs. In the instance line,
each vector is listed from its most significant bit.

| Vector | Bits, most significant first |
|---|---|
| control[11:0] | ref_in, rst_n, up[3:0], dn[3:0], hold_acquisition, track |
| slope[15:0] | preset_gain[15:0] |
| preset[26:0] | preset_band[2:0], preset_code[14:0], preset_n[4:0], preset_keeper[3:0] |
| status[30:0] | band[2:0], code[8:0], p[2:0], n16, keeper[3:0], locked, tracking, d2[3:0], integral_code[8:4] |

An instance takes the 55 input bits in that order and then the 31 output bits:

    .model logic d_cosim simulation="build/cosim/rufous_logic.so" delay=200p
    alogic [dref drst up3 up2 up1 up0 dn3 dn2 dn1 dn0 dhold dtrack sl15 ... sl0 pb2 pb1 pb0 pc14 ... pk0]
    +      [s30 s29 ... s0] logic

`delay` is the logic's clock-to-output time (ngspice's default is 1 ns). `make logic` builds
`build/cosim/rufous_logic.so` with ngspice's vlnggen. Benches can write these two lines with
`benches/logic_cosim.py` (`preset_bits` and `instance`), which holds the bit order and is tested
against the wrapper by `tests/test_logic_cosim.py`.

## Tests

`make test-logic` lints the RTL with Verilator and runs `tests/logic/tb_logic.sv`, which prints one
line a case and a closing `N passed, N failed`. The same bench runs in Icarus (`iverilog -g2012`).

| Case | What is checked |
|---|---|
| presets | outputs equal the presets in reset, divider bits for N = 8 to 16 |
| modulator_average | over 64 cycles the code sums to exactly 64 x word for fractions 0, 1, 23, 32 and 63/64, and 511 + 40/64 stays at 511 |
| slew_up, slew_down | saturated at +3.5 and -3.5, the word is the integral plus or minus 4 every cycle, and the integral moves by exactly `Ki x 7 x SATURATED_GAIN` a sample, with the acquisition word of the nominal slope |
| saturated_run_limit | a run of 200 saturated samples moves the integral exactly 4 codes, a sample below saturation starts a new run of 4, and a run of the other sign moves it back 4 |
| saturated_clamp_top, saturated_clamp_bottom | saturated runs from codes 509 and 2 stop the integral at 511 and 0, inside their run limits |
| saturate_top, saturate_bottom | d held at 2.5 and then 3.5 LSB from codes 509 and 2, the filter word never moves back and ends at 511 and 0 |
| lock_detect | locked after exactly 28 quiet samples, lost after exactly 64 saturated samples |
| gear_shift | closed loop in the bench, forced shift in lock: integral unchanged, mean code unchanged within 0.1, phase error within 2 LSB after the shift |
| gear_auto | tracking exactly `TRACK_AFTER` cycles after lock |
| gain_normalised | code words within one count of `g LSB / (slope T_ref)` after reset, at twice and half the nominal slope, after two loads in a row (the later one holds) and after a load with no slope |

## Behavioural loop

`benches/loop_behavioural.py` (bench `loop_behavioural`) closes the loop around the logic in d_cosim
with a behavioural DCO, divider and detector. The DCO is a straight line of 0.055% of frequency per
code through 3.2 GHz at code 287.7 in band 5 (1.18 a band), and the fb phase is the integral of
`f_dco / 2N` against the reference, with `N` taken from the logic's `p` and `n16`. A node `lag` holds
the fb lag in ps, and the fb clock is drawn from that phase. The detector quantises `lag` to 8 ps at
each reference edge and holds its thermometer outputs until the next one. A bank of d_dff captures
band and code on the rising edge of ref, as the bank beside the DAC does. The run starts from code
287.4 (0.3 code slow) with fb 60 ps late, releases reset at 30 ns and runs 64 reference cycles.

The figures below come from `signoff sim signoff/rufous_tick.toml loop_behavioural --corner typical`
with the bench as it stands, once with the RTL whose integral moves while saturated and once with the
earlier RTL whose integral held (rebuilt into the d_cosim library for that run only):

| Figure | Integral moves while saturated | Integral held |
|---|---|---|
| start_error_ps | 67.4 (60 ps plus the drift up to the first compared edge) | 67.4 |
| settle_cycles | 5 | 5 |
| lock_cycles (within 20 ps at the end of the run) | 60 of 65 | 60 of 65 |
| final_error_ps (worst of the last 20 cycles) | 2.88 | 2.86 |
| mean code over the last 32 cycles | 287.719 against 287.7 | |
| locked flag | from cycle 35 | from cycle 35 |
| CPU (ngspice, one thread) | 0.5 s | 0.5 s |

The saturated part of this run lasts only a few cycles, so the integral moves by about 0.2 code and
the two differ only in the dither. The code trajectory goes 287, 291, 291, 292, 292, 291 while
saturated (the slew of 4 codes, dithered), then settles to a dither between 287 and 288. The slow and
fast corners gave the same figures within 0.03 ps on an earlier bench, because only the supply
changes in this deck and the behavioural blocks are not fitted at the corners.

With the same RTL, `signoff sim signoff/rufous_tick.toml loop --corner typical` gave lock_cycles 47
from the settling run, start_error_ps 51.8, and no count or sign error in the transistor run, as
before the change.

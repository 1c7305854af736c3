Keedac logic
============

The logic turns the flash quantizer's thermometer code into the DAC word, registers the raw code and the corrected word, and runs the foreground calibration: the C1 tuning step, then the weight calibration. It is written in SystemVerilog under rtl/ and runs inside the transistor-level modulator through d_cosim and Verilator.

Modules
-------

=================  ==========================================================
module             contents
=================  ==========================================================
keedac_encoder     counts the ones of therm[6:0], so a bubble costs at most one step
keedac_cal         cal_start synchroniser, tuning ramps and trim register, steps A to C, weights W1 and W0
keedac_correct     WORD = sum (2 d_k - 1) W_k over the registered code, saturated to 16 bits
keedac_logic       top, with the DAC multiplexer, the code register and the integrator controls
keedac_cosim       simulation wrapper with one input and one output vector
=================  ==========================================================

Ports of keedac_logic
---------------------

==========  ===  ==========================================================
port        dir  description
==========  ===  ==========================================================
clk         in   sampling clock, comparators decide on its rising edge
rst_n       in   asynchronous reset, active low
speed       in   high for 20 MHz, low for 5 MHz; changed only while rst_n is low
cal_start   in   a rising edge starts tuning and calibration
therm[6:0]  in   comparator outputs, therm[k] high above threshold k-3
dac[2:0]    out  DAC word, combinational from therm outside calibration
code[2:0]   out  raw code (count of ones), registered on the rising edge
word[15:0]  out  corrected word, two's complement, one clock after code
cal_busy    out  high while tuning and calibration run
trim[2:0]   out  C1 trim code of both banks, TRIM_RESET (3) after reset, set by tuning
rst_int1    out  shorts the integrator 1 capacitors in reset and between tuning ramps
rst_int2    out  shorts the integrator 2 capacitors in reset and during tuning
cal_seg     out  inserts the R2 series segment while cal_busy is high
cal_count   out  high on the counted cycles of a weight step
bank_n      out  low to connect the 3x bank of C1: at speed low, and during tuning and the weight steps
tune_cap    out  high to connect the tuning capacitor of C1: during tuning and the weight steps at speed low
==========  ===  ==========================================================

keedac_cal, keedac_logic and keedac_cosim take the parameters SETTLE (256), LOG2N (14) and TRIM_RESET (3), the trim code that reset restores. The product uses the defaults.

Normal operation
----------------

The DAC word is the encoder's count, combinational from therm, because the retiming latches take it on the falling edge half a clock after the comparators decide. The rising edge registers the same count as code, and the next rising edge registers the corrected word of that code. WORD therefore lags CODE by one clock. The word is saturated at 32767 and -32768, which only a calibration far from nominal can reach.

Tuning
------

A rising edge of cal_start first tunes C1 against the clock and the ladder, and the weight steps then run with the code it chose. The measurement is a ramp of integrator 1 across all seven thresholds, timed in clock cycles.

- Integrator 2 is held in reset for the whole tuning.
- Integrator 1 gets four times its operating capacitance at both speeds. At speed high bank_n adds the 3x bank to the 1x bank, and at speed low tune_cap adds the 12x tuning capacitor to the 4x of both banks (see integrators.rst).
- The trim is TRIM_RESET while the ramps run.
- The ramp is driven by DAC code 4 (level +1) down and code 3 (level -1) up. With k1 = 2.06 and four times the capacitance, the summer moves 0.515 loop units a cycle, a threshold every 3.88 cycles, about 24 cycles from the lowest to the highest.

Each of two ramps runs as follows, on rising edges of clk:

==============  ===========================================  ===================================
phase           integrator 1 and DAC                         ends
==============  ===========================================  ===================================
reset           held, code 4                                 after 4 edges
down            released, code 4                             at the first edge with no therm bit high
hold            code 4                                       after 5 more edges
up              code 3                                       at the first edge with all seven high
==============  ===========================================  ===================================

The first ramp is released on a rising edge and the second on the falling edge half a cycle later, through a flop on the falling edge. The hold takes the summer at least two units below the lowest threshold, because the direct path steps the summer up by 2 k0 (2 units) when the DAC turns.

During the up phase a timer counts edges from the turn. When the count of ones first exceeds k at edge n, threshold k is taken as crossed at n, and the logic adds (k - 3) n to a signed sum S. Over one ramp S = 28 P, where P is the least-squares fit of cycles per threshold. Over two ramps the nominal sum is 2 x 28 x 8 / 2.06 = 217.5.

At the end of the second up phase the trim register takes the code c whose capacitance 0.82 + 0.06 c is nearest, in ratio, to the one that brings k1 to 2.06. The boundaries between codes are the harmonic means of adjacent capacitances, and for TRIM_RESET = 3 the code is the number of limits below that S stays:

=====  ===  ===  ===  ===  ===  ===  ===
c      0    1    2    3    4    5    6
=====  ===  ===  ===  ===  ===  ===  ===
limit  257  240  225  212  200  190  180
=====  ===  ===  ===  ===  ===  ===  ===

A sum of 218 gives code 3. The limits are integer constants worked out from TRIM_RESET at elaboration, one set for each speed. They differ between the speeds only when TRIM_RESET is not 3, because the 12x tuning capacitor has no trim.

Integrator 1 is then held for 4 more edges, and both integrators are released into step A. bank_n and tune_cap keep the tuning capacitance connected until the end of step C. If either direction of a ramp takes 128 edges, tuning stops with the trim at TRIM_RESET, integrator 1 is held for 4 edges, and cal_busy falls without a weight step. Reset at any time restores TRIM_RESET and opens the tuning capacitors.

Resolution
~~~~~~~~~~

Each crossing is known to a cycle, and a fit over seven thresholds 3.88 cycles apart averages that down unless P lies near a whole number, where every crossing falls at the same phase of the clock. The second ramp, released half a cycle later, sees the other phase. Between two samples the DAC level changes only at the falling edge and the levels are odd, so integrator 1 moves by whole multiples of one cycle's step. Without the half-cycle release no sequence of DAC codes moves the crossings to another phase, and a relaxation oscillation between the outer thresholds repeats the same two passes for ever.

The logic bench sweeps the untrimmed k1 from 0.82 to 1.25 of nominal in steps of 0.005 at both speeds, with ideal comparators: the trimmed k1 is within 3.98% of 2.06 everywhere. The 6% steps alone leave up to 3.5%. Comparator offsets add to this, about 1.3% (one sigma) at 3 mV and 2.7% at 6.45 mV, because they move the thresholds of the fit. Level 1 is the difference of the 4-unit cell and the two lower cells, so a mismatch of the cells that shifts level 1 by 1% shifts the estimate by 1%. Neither is in the benches yet.

At speed low the plain ramp on the 4x bank crosses the ladder in about 6 cycles, with a threshold every 0.97 cycles. Every crossing then falls at nearly the same phase, and the fit resolves k1 only to about 13%. We chose the 12x tuning capacitor over more ramps, because the sampled ramp gives no more phases to average, so the speed low tuning is the speed high one in every detail.

Transistor-level bench
~~~~~~~~~~~~~~~~~~~~~~

benches/tuning.sp runs the whole modulator with this logic (keedac_cosim.so) from reset through a
CAL_START edge, reads the trim where both integrators leave reset into step A, and prints it as
``code``. benches/tuning_bench.py then runs benches/tuning_k1.sp, which holds integrator 1 alone at
that code in its normal configuration, with the summer and the ladder and a static DAC code 0, and
tuning_post.py takes k1 from the summer's ramp against the ladder's threshold step (row
``tuning_k1``, at most 5%). The two circuits are kept in separate decks because an unpowered copy
of integrator 1 beside the modulator made a run 1.7 to 1.8 times as long. We ran the bench at every
corner and both speeds on the design with the two-tail comparator preamplifier (``signoff sim``
into build/, doc/notes/tuning-quantizer-threshold-common-mode.rst). The SPEED low points are from a
second run after the tuning capacitor was widened, which takes no part at SPEED high:

============  =====  ====  =====  ==========
corner        speed  code  k1     error (%)
============  =====  ====  =====  ==========
tt            1      3     2.029  1.5
tt            0      3     2.003  2.8
slow_cold     1      3     1.961  4.8
slow_cold     0      2     2.078  0.8
slow_hot      1      3     1.984  3.7
slow_hot      0      3     1.973  4.2
slow_hot_hv   1      0     2.006  2.6
slow_hot_hv   0      0     1.984  3.7
fast_cold_lv  1      7     2.056  0.2
fast_cold_lv  0      7     2.022  1.8
============  =====  ====  =====  ==========

The clean-clone CI run of the design with both changes (commit b2aff47) gave the same ten figures.
The row holds at every point. The comparators no longer move their thresholds with the summer's
common mode (at most 0.06% a millivolt). At SPEED high the 3x bank gives a tuning ratio of 3.88 to
3.92 in circuit against the 4 that the limits assume, which leans the tuning to the larger
capacitor by about 2.5%. Integrator 1 peaked at 0.39 to 0.48 V during tuning.

The model runs the same tuning on the parameters that the model bench extracts at each corner
(``signoff sim`` of the model bench on the same design, 20 MHz / 5 MHz): tt 3/3, slow_cold 3/3,
slow_hot 3/3, slow_hot_hv 0/0 and fast_cold_lv 7/7. The transistors chose the same code at nine of
the ten points and a code one step lower at slow_cold at SPEED low.

Calibration
-----------

cal_start passes a two-flop synchroniser and an edge detector. A rising edge first sampled at clock edge k sets cal_busy and cal_seg and starts tuning at edge k + 2. The synchroniser flops reset high, so a cal_start that is already high when rst_n rises is not taken as an edge. An edge is ignored while cal_busy is high, and the whole sequencer is held while rst_n is low.

Step A begins where tuning ends. Each step lasts SETTLE + 2^LOG2N clocks. During a step the DAC word is {therm[3], b1, b0}, and the ones of therm[3] are counted at the last 2^LOG2N rising edges of the step.

Integrator 1 keeps the tuning capacitance, about four times its operating C1, through the three steps. The single-bit loop then swings integrator 1 far less, and the counts do not depend on C1. At the last edge of step C bank_n and tune_cap return to their normal state while the loop runs on into normal operation.

====  ======  =======  ======================
step  b1 b0   count    weight update
====  ======  =======  ======================
A     0 0     n_A
B     1 0     n_B
C     1 1     n_C      W1 = (n_A - n_B) << (14 - LOG2N), W0 = (n_B - n_C) << (14 - LOG2N)
====  ======  =======  ======================

The weights are stored at the last edge of step C, where cal_busy and cal_seg fall. Reset restores W1 = 8192 and W0 = 4096 (W2 is fixed at 16384). The count registers hold LOG2N + 1 bits, so a step with therm[3] high throughout gives exactly 2^LOG2N.

cal_busy lasts the tuning, about 100 clocks at nominal k1 (102 in the logic bench, 87 to 92 in the transistor-level modulator at tt) and at most 534, plus 3 x (SETTLE + 2^LOG2N) clocks.

==================  ======  =====  =========================
library             SETTLE  LOG2N  cal_busy (clocks)
==================  ======  =====  =========================
keedac_cosim        256     14     tuning + 49920
keedac_cosim_short  64      8      tuning + 960
keedac_cosim_cal    32      6      tuning + 288
==================  ======  =====  =========================

d_cosim
-------

tools/build_cosim.sh OUTDIR builds the three libraries with vlnggen. ``tools/build_cosim.sh OUTDIR keedac_cosim_NAME -GTRIM_RESET=0`` builds one variant alone, with its own name and parameters. The Verilator shim maps d_cosim port index 0 to the most significant bit of each vector, so the instance lists the bits from the top down:

- inputs: cal_start speed rst_n clk therm6 ... therm0 (in_vec[10] to in_vec[0])
- outputs: tune_cap bank_n cal_count cal_seg rst_int2 rst_int1 trim2 trim1 trim0 cal_busy word15 ... word0 code2 code1 code0 dac2 dac1 dac0 (out_vec[31] to out_vec[0])

We ran it with adc_bridge delays of 10 ps, a d_cosim delay of 200 ps and dac_bridge edges of 100 ps. The DAC bits then cross mid-supply 280 ps after a comparator output does, and code crosses 260 to 360 ps after the clock. At a 1 ns maximum step, 400 random cycles cost 2.6 s with the logic and bridges against 0.7 s without them. One calibration of the short library (1010 clocks) cost 3.5 s and gave the weights expected from the driven duty cycles.

Verification
------------

=================================================  ============================  ===================
command                                            testbench                     result
=================================================  ============================  ===================
``bash benches/rtl.sh tb_keedac_logic failures``   tests/rtl/tb_keedac_logic.sv  failures = 0
``bash benches/rtl.sh tb_reset unknown_outputs``   tests/rtl/tb_reset.sv         unknown_outputs = 0
=================================================  ============================  ===================

tb_keedac_logic.sv runs a cycle model of the logic beside three instances, one with SETTLE = 16 and LOG2N = 6, one with the defaults and one short one with TRIM_RESET = 0, and compares every output at every falling edge, and integrator 1's reset after both edges. During tuning a model of integrator 1 and the summer in loop units (DAC level on the falling edge, direct path k0 = 1, reset on either edge, capacitance from trim, bank_n and tune_cap) drives the thermometer code. It drives random codes with bubbles, calibrations with MSB duty cycles of 14, 6 and 2 ones in 16 (nominal weights), 13, 6, 4 and 12, 9, 2 (unequal weights in both orders), 16, 6, 0 (full count and a saturated word) and random MSB data. It also checks the words of all eight codes against hand-worked values, a second cal_start while busy, cal_start during reset and across its release, a reset in the middle of a calibration, and one default-length calibration with 16384 ones in step A. For tuning it checks, at both speeds, the codes worked out for untrimmed k1 of 1.00, 1.25, 0.82, 0.94 and 1.12 of nominal (codes 3, 7, 0, 2 and 5), the first three also from reset code 0, the sweep above, a ramp that never moves (busy for exactly 136 cycles, trim 3, weights unchanged), a top comparator that never trips, a second cal_start during tuning, and rst_n during tuning. After every tuning it checks that the tuning capacitance stays connected through the weight steps and is disconnected after them. Both Icarus 12 and Icarus 13 print ``failures = 0``. Mutated copies of the RTL (priority encoder, swapped low bits in step B, count window or settling off by one, swapped weights, synchroniser reset low, a count register one bit short, no saturation, restart while busy, word from the unregistered count, cal_seg stuck low) each gave between 20 and 137505 failures in the bench before tuning was added. Mutated copies of the tuning (bank_n from speed alone, no tune_cap, no half-cycle release, sum with its sign swapped, limits of the other speed, a hold of 4 edges, one ramp, a trim register that resets to 5, time-outs that carry on into step A, DAC codes 2 and 5 for the ramp, integrator 2 free during tuning, a wrong weight in the sum) each gave between 29 and 120952 failures.

tb_reset.sv asserts rst_n before the first clock edge, with every input driven, and counts the x and z bits on every output of keedac_logic and keedac_cosim in reset, in reset with the clock running, and eight clocks after release.

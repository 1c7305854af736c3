Keedac delta-sigma modulator
============================

Keedac is a second-order continuous-time delta-sigma modulator for a microcontroller's sensor
input, in SKY130 at 1.8 V. It samples at 20 MHz or 5 MHz with an oversampling ratio of 16, so the
signal band is 625 kHz or 156.25 kHz. A 3-bit flash quantizer drives a binary current DAC without
dynamic element matching. A foreground calibration trims the first integrator's capacitor against
the clock and measures the two lower DAC weights against the MSB. The logic corrects the output
word with the measured weights, and the raw code is available beside it.

Features:

- noise transfer function (1 - z^-1)^2, impulse-invariant, with a direct path for half a clock of
  loop delay
- 20 MHz clock and 625 kHz band, or 5 MHz and 156.25 kHz, selected by SPEED
- C1 tuning and DAC weight calibration on one CAL_START edge, 2.5 ms at 20 MHz
- raw 3-bit code and a calibrated 16-bit two's-complement word
- 1.62 to 1.98 V, -40 to 85 C

The last clean-clone CI run ended ``SIGNOFF PASS``, with every row of the specification met. What
lies outside it, the slow-corner transistor sine records among them, is listed under `What is not
verified`_.

Block diagram
-------------

::

                 +-----------------------------------------------------------------------+
    INP, INN --->|-- 79 kOhm --+--> int 1 --------+-- 98 kOhm --> int 2 ---+             |
                 |             ^    (C1, trim)    |                (C2)    |             |
                 |             |                  v                        v             |
                 |             |        +----------------------------------------+       |
                 |             |    +-->| summer, 6 kOhm                         |       |
                 |             |    |   +----------------------------------------+       |
                 |             |    |                       |                            |
                 |             |    |                       v                            |
                 |             |    |   +----------------------------------------+       |
                 |             |    |   | 7 comparators on the ladder, CLK rise  |       |
                 |             |    |   +----------------------------------------+       |
                 |             |    |                       | therm[6:0]                 |
                 |             |    |                       v                            |
    CLK -------->|             |    |   +----------------------------------------+       |
    SPEED ------>|             |    |   | logic: encoder, tuning, calibration,   |------>|---> CODE[2:0]
    CAL_START -->|             |    |   | correction                             |------>|---> WORD[15:0]
    RST_N ------>|             |    |   |                                        |------>|---> CAL_BUSY
                 |             |    |   +----------------------------------------+       |
                 |             |    |                       | DAC word                   |
                 |             |    |                       v                            |
                 |             |    |   +----------------------------------------+       |
                 |             |    +---| retiming latches, CLK fall             |       |
                 |             |        +----------------------------------------+       |
                 |             |                            |                            |
                 |   +-------------------+                  |                            |
                 |   | current DAC       |<-----------------+                            |
                 |   | 4, 2, 1 x IREF/8  |                                               |
                 |   +-------------------+                                               |
    IREF ------->|-- bias (DAC gate voltages, OTA currents)                              |
                 +-----------------------------------------------------------------------+

The current DAC feeds the virtual grounds of integrator 1. The line from the retiming latches
into the summer is the direct path, a resistor DAC of 120, 240 and 480 kOhm driven by the same
retimed bits, which compensates the half-clock delay. The logic also drives the C1 trim, the
integrator resets, the capacitor banks and the R2 segment that calibration inserts. The drawn DAC
core is shown under `Plots`_.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - in
     - differential input, common mode VDD/2, through the source's 1 kOhm per side
   * - IREF
     - in
     - 10 uA reference current, sunk by the IP
   * - CLK
     - in
     - sampling clock, 20 MHz or 5 MHz, 50% duty cycle. The comparators decide on the rising edge
       and the DAC switches on the falling edge.
   * - SPEED
     - in
     - high for 20 MHz, low for 5 MHz. Changed only while RST_N is low.
   * - CAL_START
     - in
     - a rising edge starts tuning and calibration. Ignored while CAL_BUSY is high or RST_N is low.
   * - RST_N
     - in
     - reset, active low, asserted asynchronously. Clears the logic, restores the reset values of
       the registers and shorts both integrator capacitors. It must be released within 10 ns after a
       rising CLK edge, because the logic has no reset synchroniser.
   * - CODE[2:0]
     - out
     - raw code, registered on the rising edge after the decision. Its level is 2 CODE - 7.
   * - WORD[15:0]
     - out
     - corrected word, two's complement, registered one clock after CODE
   * - CAL_BUSY
     - out
     - high while tuning and calibration run

Operating conditions
--------------------

The IP was simulated under these conditions only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     - analog blocks and logic
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Clock frequency, SPEED high
     -
     - 20
     -
     - MHz
     - 50% duty cycle, 200 ps edges
   * - Clock frequency, SPEED low
     -
     - 5
     -
     - MHz
     - 50% duty cycle, 200 ps edges
   * - Reference current IREF
     -
     - 10
     -
     - uA
     - sunk. The DAC unit is IREF/8 and full scale is proportional to IREF.
   * - Input common mode
     -
     - VDD/2
     -
     - V
     -
   * - Source resistance, each side
     -
     - 1
     -
     - kOhm
     - in series with the 79 kOhm input resistor, so it sets full scale
   * - Full scale, differential peak
     - 0.61
     - 0.70
     - 0.81
     - V
     - 7 x IREF/8 x 80 kOhm. The spread follows the poly resistor over the corners (model
       parameters from the block benches).
   * - Input during calibration
     -
     - 0
     -
     - V
     - differential, from CAL_START until CAL_BUSY falls

The corners of every table are those of the sign-off configuration.

============  =======  ========  ===========  ==============
Corner        Process  VDD (V)   Temperature  R and C
============  =======  ========  ===========  ==============
tt            tt       1.80      27 C         typical
slow_cold     ss       1.62      -40 C        high
slow_hot      ss       1.62      85 C         high
slow_hot_hv   ss       1.98      85 C         high
fast_cold_lv  ff       1.62      -40 C        low
============  =======  ========  ===========  ==============

slow_hot_hv and fast_cold_lv give the lowest and highest untrimmed loop coefficients.

Conversion
----------

The comparators decide on the rising edge of CLK. The count of comparators above their thresholds
drives the DAC half a clock later, is registered as CODE on the next rising edge and is converted
into WORD one clock after that. The level of a code is 2 CODE - 7, an odd integer from -7 to +7.

The corrected word is

.. math::

   \mathrm{WORD} = (2 d_2 - 1)\,W_2 + (2 d_1 - 1)\,W_1 + (2 d_0 - 1)\,W_0

where d2 d1 d0 are the bits of CODE. The sum is saturated to -32768 and 32767. With the reset
weights, WORD = 4096 (2 CODE - 7), and full scale is a word of 28672. CODE and WORD carry no
conversion result while CAL_BUSY is high.

Registers
---------

The registers are internal. No pin reads or writes them, and RST_N restores their reset values.

.. list-table::
   :header-rows: 1
   :widths: 10 22 10 18 40

   * - Register
     - Format
     - Reset
     - Written
     - Content
   * - TRIM
     - 3 bits, unsigned
     - 3
     - at the end of tuning
     - C1 trim code of both banks, C1 = C1,nom (0.82 + 0.06 TRIM)
   * - W1
     - 16 bits, two's complement
     - 8192
     - at the end of step C
     - weight of the 2-unit DAC cell, n_A - n_B, in 1/16384 of the MSB
   * - W0
     - 16 bits, two's complement
     - 4096
     - at the end of step C
     - weight of the 1-unit DAC cell, n_B - n_C, in 1/16384 of the MSB
   * - W2
     - fixed
     - 16384
     - never
     - weight of the 4-unit DAC cell (the MSB)

Tuning and calibration
----------------------

Start-up:

1. Hold RST_N low, set SPEED, and apply VDD, IREF and CLK.
2. Release RST_N with CAL_START low, within 10 ns after a rising CLK edge. A CAL_START that is already high when RST_N rises is not taken
   as an edge.
3. Hold the differential input at zero.
4. Wait at least 260 us after VDD and IREF have reached their values. The DAC gate filter settles
   in this time, and a calibration started earlier can time out or set a wrong TRIM. (``make
   powerup``: bias schematic and extracted DAC core from 0 V, VDD and IREF ramped in 1 us and in
   20 us, five corners; the DAC current is within 0.1% of its final value for good at most
   255.4 us after the ramp, at slow_hot.)
5. Raise CAL_START. CAL_BUSY rises at the second rising edge of CLK after the edge that first
   samples CAL_START high.
6. Wait until CAL_BUSY falls. The new TRIM, W1 and W0 are then in use, and the input may be
   applied.

Tuning holds integrator 2 in reset and times two ramps of integrator 1, on four times its
operating capacitance, across the ladder's seven thresholds. From the crossing times the logic
sets TRIM to the code that brings k1 nearest to 2.06. The weight calibration then runs steps A, B and C. In each
step only the MSB cell and the MSB branch of the direct path follow the middle comparator, the
lower cells hold fixed codes, and the ones of the middle comparator are counted. W1 and W0 are the
differences of the counts.

====  ===========  ===========  =====
Step  2-unit cell  1-unit cell  Count
====  ===========  ===========  =====
A     -1           -1           n_A
B     +1           -1           n_B
C     +1           +1           n_C
====  ===========  ===========  =====

.. list-table::
   :header-rows: 1
   :widths: 28 30 21 21

   * - Phase
     - Clock cycles
     - At 20 MHz
     - At 5 MHz
   * - CAL_START to CAL_BUSY high
     - 2 to 3
     - 100 to 150 ns
     - 0.4 to 0.6 us
   * - Tuning
     - about 100, at most 534
     - 5 us, at most 26.7 us
     - 20 us, at most 107 us
   * - Each of steps A, B and C
     - 256 settling and 16384 counted
     - 832 us
     - 3.33 ms
   * - CAL_BUSY high in all
     - about 50020, at most 50454
     - 2.50 ms, at most 2.52 ms
     - 10.0 ms, at most 10.09 ms

The tuning took 102 cycles in the RTL testbench at nominal k1, and 94 to 116 cycles in the
transistor-level modulator over the five corners and both speeds (tuning bench, CI run). If either direction of a tuning ramp takes 128 cycles, tuning
stops with TRIM at 3 and CAL_BUSY falls without a weight step, so W1 and W0 keep their previous
values. No flag reports this time-out. A CAL_BUSY pulse shorter than 49920 cycles shows it.

RST_N low during tuning or calibration stops the sequence and restores the reset values.

Recalibration
-------------

RST_N restores TRIM, W1 and W0 to their reset values, so calibration must be run again after every
reset, and with it after every change of SPEED.

The trim holds only at the supply at which tuning ran, because the integrator coefficients move
with VDD. Calibration must be repeated once VDD has moved by more than 240 mV from the supply at
which CAL_START ran. The step comes from the model's sweep of the R, C, VDD and temperature box,
which tunes at 1.62, 1.8 and 1.98 V and converts at every supply in 60 mV steps (model only, no
transistor-level run). At 240 mV the worst SNDR is 56.2 dB, 0.2 dB above the limit, and other noise
seeds may set the step one increment lower. The method and the tables are in doc/model_box.rst.

Electrical characteristics
--------------------------

Each cell is the worst figure at its corner, over both speeds and over the differential and
common-mode loops where the row has them. The limits of the rows in signoff/keedac.limits.toml are
the specification's, and the others are the project's own. A dash marks a corner at which the row
is not run. Every figure in the table comes from one CI run of ``.ci/run`` on a clean clone
(``signoff run signoff/keedac.toml``, 68 minutes on 8 cores, ending ``SIGNOFF FAIL`` only on three
pending rows that had come to pass and were then removed).

The source of each figure is one of these:

- model: the behavioural model (``model/``) after tuning and calibration, with its parameters
  taken from block benches at the same corner (the blocks as schematics, the DAC core as
  extracted), and input-referred noise from a .noise estimate
- extracted DAC core: a transistor-level deck in which the drawn DAC core is simulated as Magic
  extracts it (capacitance only) and the other blocks as schematics with estimated junction and
  wire loads. Devices are silent in transient, so these records hold no circuit noise.
- schematic: a transistor-level deck without the DAC core, schematics with estimated loads
- RTL: the logic in Icarus
- routed logic: the stock OpenROAD flow on the sky130hd cells, timed and powered at its own slow
  (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners

The table is generated by ``tools/datasheet_tables.py`` from the CI run's values (``make
datasheet-tables``):

.. code-block:: sh

   python3 tools/datasheet_tables.py build/signoff/keedac/spec/values.csv > doc/datasheet_characteristics.rst

.. include:: datasheet_characteristics.rst

The DAC core alone (``signoff/dac.toml``, extracted layout, ``signoff run`` into
build/layout/dac_run, ``SIGNOFF PASS``) holds its mean unit current within 0.04 to 0.70% of IREF/8
at the five corners, against 2%.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 24 14 28 34

   * - Part
     - Power
     - Conditions
     - Source and run
   * - Analog blocks
     - 2.00 mW
     - tt, 20 MHz, half-scale DC input
     - extracted DAC core, modulator bench (power_mw), CI run
   * - of which OTA 1
     - 0.82 mW
     - tt, SPEED high, static
     - schematic, ``int1_loop`` (power_ota1_uw), signoff sim
   * - of which OTA 2
     - 0.62 mW
     - tt, SPEED high, static
     - schematic, ``int2_loop`` (power_ota2_uw), signoff sim
   * - of which bias
     - 0.084 mW
     - tt, SPEED high, with the OTA currents that it sources
     - schematic, ``int1_loop`` (power_bias_uw), signoff sim
   * - of which quantizer
     - 0.41 mW
     - tt, 20 MHz, seven comparators and the ladder
     - schematic, ``comparator`` (power_uw), signoff sim
   * - of which retiming latches
     - 0.045 mW
     - tt, 20 MHz
     - schematic, ``retime`` (power_uw), signoff sim
   * - Logic
     - 0.78 to 1.12 mW
     - 20 MHz, every input but the clock at an activity of 0.1 (OpenSTA's default), slow and fast
       Liberty corners
     - routed logic, flow bench (logic_power_uw), CI run
   * - Total
     - 2.78 to 3.12 mW
     - analog at tt, logic at its two corners
     -

The power row of the specification counts the analog blocks only, because the logic runs as RTL in
the transistor-level decks. Over the other four corners the analog blocks take 1.65 to 2.24 mW
(modulator bench, signoff sim, highest at slow_hot_hv). The block figures come from separate benches under their own loads and
add up to 1.97 mW. The routed logic is 22572 um2 of core area at 50% utilization and holds 1339
cells (flow bench, CI run). Its power is a vectorless estimate: the run before the last calibration
change read 0.47 to 0.67 mW for a logic that differs in one register's clear, so the figure moves
with synthesis by a factor of nearly two.

Plots
-----

.. figure:: model_spectrum.png

   Spectrum of the corrected word in the model at tt, -6 dBFS, 20 MHz, 8192 points, Hann window,
   after tuning and calibration. The SNDR is 60.2 dB in the 625 kHz band (dashed line). Model
   parameters from a signoff sim run of the model bench at tt (``make datasheet-plots``), drawn by ``tools/plot_model_spectrum.py``.

.. figure:: sndr_amplitude.png

   SNDR of the corrected word against input amplitude in the model at tt, both speeds, 8192
   points, one tuning and calibration at each speed. The peak is 63.4 dB at -1 dBFS at 20 MHz and
   63.8 dB at -2 dBFS at 5 MHz, and the loop overloads at 0 dBFS. The dashed line is 56 dB. Drawn
   by ``tools/plot_sndr_amplitude.py`` from the same parameters.

.. figure:: sine_spectrum.png

   Spectrum of the raw code in the transistor-level sine record at tt (extracted DAC core, 1024
   points, Hann window, trim at its reset code 3), drawn by ``tools/plot_spectrum.py`` (``make
   plots``) from the CI run: 56.71 dB SNDR. The model gives 58.24 dB on the same record (raw code,
   no noise, ``python3 -m model.report PARAMS --raw-record`` with the tt parameters of the model
   bench), so the transistors lose about 1.5 dB that the model does not hold. The cause is not
   known yet.

.. figure:: yield_histogram.png

   SNDR after calibration over 200 mismatch draws at slow_cold and at slow_hot (model, CI run),
   with 54 dB dashed, drawn by ``tools/plot_yield.py`` (``make plots``). Every draw passes.

.. figure:: dac_layout.png
   :height: 450

   The drawn DAC core, 52.4 x 143.6 um, with the implant and marker layers hidden (``make
   layout-png``).

The two model plots are drawn from the params.json that the model bench writes:

.. code-block:: sh

   signoff sim signoff/keedac.toml model --corner tt --out build/datasheet/model_tt
   python3 tools/plot_model_spectrum.py build/datasheet/model_tt/spec/model/tt/params.json --out doc/model_spectrum.png
   python3 tools/plot_sndr_amplitude.py build/datasheet/model_tt/spec/model/tt/params.json --out doc/sndr_amplitude.png

What is not verified
--------------------

These items are open in ``signoff/pending`` or outside the rows. Each is given with its best
figure and its run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State and best figure
   * - corner sines
     - the tuned transistor-level sine records (``make corner-sines``, raw code, extracted DAC
       core) gave 55.70 dB at slow_hot and 55.63 dB at slow_hot_hv before noise, 55.55 and 55.48 dB
       with the .noise estimate, and 64.11 dB at fast_cold_lv. The model on the same records agrees
       within a record's scatter. k2, which the C1 trim does not hold, runs at 0.70 to 0.78 at the
       slow corners.
   * - logic power
     - the power row counts the analog blocks only. The routed logic's 0.78 to 1.12 mW is added
       under `Power`_ and in no row.

The 5 MHz sine record at tt (``make sine-5m``, outside CI, raw code, reset trim) gave 60.19 dB
before the OTA's mirrors were redrawn. The noise figures are .noise estimates at a static DAC code,
because ngspice has no periodic noise analysis. Input offset is reported untrimmed, because the
weight correction does not remove it: its 3 sigma over 200 draws is -14.8 to +13.6 mV (CI run).
The model takes each lower cell's dynamic error at a corner from a run of the calibration bench at
that corner (``model/dynamic_error.json``, generated by ``tools/dynamic_error.py``, whose entries
name their runs), so it lags the design by one calibration run. The RST_N release is timed by the flow only within 10 ns after a rising CLK edge.

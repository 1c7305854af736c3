Comparator offset: second attempt
=================================

The first preamplified comparator (doc/notes/comparator-input-kickback.rst) gave an offset sigma of
6.45 mV for the middle comparator at tt, against the plan's 3 mV. The second attempt changes the
preamplifier and the StrongARM's input devices. It brings the offset of the seven comparators down
from 9.2 to 3.5 mV sigma at the slow corners, and misses 3 mV.

Cause
-----

We shifted the threshold of each device of the middle comparator by a source in series with its
gate and found the trip point by bisection (tt, a scratch copy of the quantizer). Each sensitivity
times the kit's mismatch of that device gives its share. For nfet_01v8 the kit scales sw_mm_vth0
over the square root of the area by the device's geometry terms, 1.83 at 2/0.15; for the lvt nfet
and the pfets it does not.

==================================================  ===========  ============  =======
Devices (first design)                              Sensitivity  Sigma (mV)    Share
==================================================  ===========  ============  =======
preamplifier pairs, nfet_01v8_lvt 4/1, four         1            2.73 each     42%
StrongARM input pair, nfet_01v8 2/0.15              0.37         11.2 each     48%
latch nmos pair, 2/0.15                             0.16 to 0.18 11.2 each     10%
preamplifier loads, 40k                                                        0.3%
latch pmos, reset devices, output buffers           below 0.005                0%
==================================================  ===========  ============  =======

The sum is 8.4 mV. The comparator row read 6.45 mV over its 10 samples, and the quantizer bench
reads 8.6 and 8.9 mV for this comparator over 30 samples at slow_cold and slow_hot.

The StrongARM's pair is divided by a preamplifier gain of only 2.7, and the preamplifier's pairs
come next. Larger lvt pairs load the summer, and the lvt device's mismatch coefficient (5.46 mV um)
is the kit's worst among the nfets. The regular nfet_01v8 has 3.36 mV um (3.7 with its geometry
terms at 16/0.5), a variance 2.2 times lower at the same area and input capacitance, but its
threshold leaves no room for a resistor tail at mid-rail at slow_cold.

Change
------

================  ==============================  ==============================================
Part              First design                    Second design
================  ==============================  ==============================================
pairs             nfet_01v8_lvt 4/1               nfet_01v8 16/0.5, two fingers, gm/ID 21 at tt
tail              18k resistor, 17 uA at tt       nfet mirror, 22 uA at tt, from a 590k resistor
                                                  into a diode (1.8 uA)
cascodes          none                            2/0.15 on each branch, gate from the bias string
loads             40k, gain 2.7                   42k, gain 5.0 at tt and 4.0 at slow_hot
StrongARM pair    2/0.15                          4/0.3
latch nmos        2/0.15                          2/0.3
================  ==============================  ==============================================

At slow_cold the tail carries 16.7 uA with 0.13 V across it, twice its saturation voltage. The
cascodes keep the wide pairs' Miller capacitance off the summer, and their gate sits 0.45 V below
VDD, so they stay saturated at slow_hot_hv. The pairs' four devices remain equal, which keeps the
thresholds on the ladder.

Results
-------

All on the schematic, from ``signoff sim`` runs under build/mismatch/ (the first design through a
scratch configuration that points the comparator at its committed netlist):

================================================  ===================  ==================
Figure                                            First design         Second design
================================================  ===================  ==================
quantizer_offset, 30 samples, slow_cold           8.93 mV              3.50 mV
quantizer_offset, 30 samples, slow_hot            9.18 mV              3.52 mV
per comparator, slow_cold                         8.5 to 13.9 mV       2.76 to 3.97 mV
per comparator, slow_hot                          8.6 to 14.0 mV       3.02 to 4.06 mV
comparator_offset, middle, 10 samples, tt         6.45 mV              3.60 mV
comparator_delay, five corners                    0.44 to 0.75 ns      0.55 to 0.84 ns
quantizer supply power at tt (ladder included)    314 uW               404 uW
summer_step tau_ns, tt and worst (slow_hot_hv)    1.39 and 1.59 ns     2.32 and 2.64 ns
summer_step settled_pct, worst                    100%                 99.999%
================================================  ===================  ==================

The first design's delays are those of the CI run in the README. The comparators take about 325 uW
at tt, and with the retiming latches' 45 uW they stay within the 0.4 mW budget. The comparator
row's 3.60 mV over 10 samples at tt is high against the 2.9 mV that the sensitivities give for the
middle comparator; the 30-sample runs at the slow corners give 2.76 and 3.02 mV for it.

Why it still misses
-------------------

- The outer comparators are worse than the middle one. At a threshold of two or three LSB the
  preamplifier's pairs run in weak inversion with one device of each pair nearly off, so the two
  devices that carry the current each see half of the input difference. Each moves the trip by about
  1.8 times its own threshold shift at slow_hot, against 1 in the balanced middle comparator. Over 30
  samples the outer comparators give 3.6 to 3.7 mV and the middle one 2.8 to 3.0 mV.
- The kit's geometry terms raise nfet_01v8's mismatch by 1.1 at 16/0.5 and 1.3 to 1.4 at L = 0.3,
  so the sigmas come out 10 to 15% above the plain area law that the sizing assumed.
- The input capacitance sets the pairs' area. The seven comparators now load each summer output with
  307 fF at tt (159 fF before), and the summer's time constant rose from 1.39 to 2.32 ns. With the
  retiming latch and integrator 1's lag the excess loop delay is then 4.2 ns at tt, or 4.9 ns with
  the preamplifier's pole (0.70 ns, 0.52 ns before), against the plan's 5 ns. The coefficients
  were set for 3.3 ns. Larger pairs cannot be afforded.

The thresholds also move more with a difference between the summer's and the ladder's common modes.
With the summer 15 mV above the ladder at tt, the preamplifiers' zeros fall 19 to 25% short of
their taps, against 16 to 17% for the first design (operating point of the quantizer alone).

Next
----

What is left is the preamplifier pairs of the outer comparators, and a larger area costs loop delay.
The likely next step is an averaging network, resistors between the preamplifier outputs of
neighbouring comparators with dummies at the ends. It cuts the random part without adding load to
the summer, but it needs preamplifier output ports and a change of keedac_quantizer. Offset
cancellation in the comparator would put switches on the summer and on the ladder taps, whose
kickback the preamplifier was added to remove.

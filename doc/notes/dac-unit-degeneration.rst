Noise: degenerated DAC unit cells
=================================

After the gate filter (bias-dac-gate-filter.rst) the noise bench still read -73.7 dBFS at slow_hot_hv
and -73.8 dBFS at slow_hot in the 625 kHz band, against the budget of -75 dBFS. At slow_hot_hv the
DAC cells gave 56% of the noise power, the input resistors 21%, the bias 12% and the common-mode
return 8%. The unit sources ran at gm/ID 7, and their thermal noise, 4kT gamma gm, was the DAC
cells' share.

A lower gm/ID in the source alone was ruled out by headroom. At slow_cold the source already needed
1.35 V of VSG, VBP sat at 0.27 V and VBPC at 0.13 V, so neither gate could move further down.

Second attempt
--------------

- Each unit now has 200 kOhm of res_high_po (four segments) between VDD and its source, 0.25 V at
  1.25 uA. With the source at gm/ID 14 (pfet_01v8_lvt, 8/2 um), gm R is about 3.5, so the source's
  own thermal and flicker noise falls by (1 + gm R)^2 and the resistor's 4kT/R takes its place.
- The source and the cascode are lvt devices, so VBP stays 0.54 V above VSS at slow_cold under the
  extra drop, and the cascode keeps 0.27 V of VSD there with the output 70 mV below VDD/2. The bias
  replica has the same resistor and devices, and its drop resistor grew from 60 to 110 kOhm.
- The VBP filter capacitor doubled to 20 pF.
- With VBP higher, the DAC sink's drain sat up to 0.4 V above the reference diode's and the unit
  current read 5 to 7% above IREF/8. The reference mirror's units are now two 2/8 um devices in
  series, which brought the sink within 0.7% of IREF/8 at slow_hot_hv and cut the bias share of
  the noise to about 1%.

Result of the noise bench (schematic, ``signoff sim ... noise``): -76.2 dBFS at slow_hot_hv and
625 kHz, with the input resistors 38%, the DAC cells 42%, the common-mode return 15% and the bias 1%.
The corner table is in doc/design/noise.rst.

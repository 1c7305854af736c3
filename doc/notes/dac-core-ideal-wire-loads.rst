DAC core: estimated wire loads refused by LVS
=============================================

The first LVS run of the drawn ``keedac_dac_core`` stopped before any comparison: the schematic held
16 ideal capacitors (``cwsb*``, ``cwcb*``, ``cwiop``, ``cwion``), the estimated wire loads that the
schematic carried for simulation. An ideal element has no drawn counterpart, so the check refuses
the whole schematic.

Fix: the estimated loads are removed from ``cells/keedac_dac_core.spice``. Every deck that
instantiates the core now simulates the extracted netlist through its layout key in
``signoff/keedac.toml``, and Magic's capacitance replaces the estimates. IOP and ION carry 20 fF
each in the extraction, against the 15 fF that was estimated. A schematic-only run
(``signoff sim ... --schematic``) now has no wire load on the core at all.

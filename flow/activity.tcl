# Every input but the clock toggles once in ten cycles, OpenSTA's own default.
set_power_activity -input -activity 0.1

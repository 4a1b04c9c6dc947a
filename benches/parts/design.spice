* Aboline design values

* Code line at high gain: (code + pedestal) unit currents into one code resistor
.param unit_current_design = 0.5u
.param pedestal_units = 20
.param code_resistance_design = 2.182k
.param code_lsb_design = {unit_current_design * code_resistance_design}
.param code_steps = {255 + pedestal_units}

* Far-pixel row drop on ground and on supply alike, at codes 0 and 255
.param far_drop_zero = 11.8m
.param far_drop_full = 41.6m

* Wait from busy falling to the next inject edge
.param inject_wait = 10u

.csparam pedestal_units = {pedestal_units}
.csparam unit_current_design = {unit_current_design}
.csparam code_lsb_design = {code_lsb_design}
.csparam code_steps = {code_steps}
.csparam far_drop_zero = {far_drop_zero}
.csparam far_drop_full = {far_drop_full}
.csparam inject_wait = {inject_wait}

* {{ corner.name }} models, composed from the PDK's own model files
* The kit's .lib sections tie the resistor corner to nominal, so this file
* repeats the {{ corner.process }} section with the {{ corner.res }} resistor and {{ corner.cap }} capacitor parameters.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include {{ combined }}/continuous/parameters_fet_{{ corner.process }}.spice
.include {{ combined }}/continuous/parameters_res_{{ corner.res }}.spice
.include {{ combined }}/continuous/parameters_cap_{{ corner.cap }}.spice

.include {{ combined }}/continuous/models_global.spice
.include {{ combined }}/continuous/models_fet.spice
.include {{ combined }}/continuous/models_bjt.spice
.include {{ combined }}/continuous/models_diodes.spice
.include {{ combined }}/continuous/models_resistors.spice
.include {{ combined }}/continuous/models_capacitors.spice

.include {{ combined }}/rescap/res_{{ rescap[corner.res] }}__cap_{{ rescap[corner.cap] }}.spice

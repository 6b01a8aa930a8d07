* SKY130 corner header for the CACE runs: the models, seed, temperature and supply of one locked corner
* cace/datasheet.py fills each {field} from a [[corner]] of signoff/dsm2-sky130.limits.toml, as signoff's own
* runs include them. A field line names the limits file's key that a field takes, then the kit's word for a
* value where the two differ ("none" for a corner that does not name the key).
* field process = process
* field res = res, none nom
* field cap = cap, none nom
* field rescap_res = res, none typical
* field rescap_cap = cap, none typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_res_{res}.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/{process}.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/{process}/specialized_cells.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_{rescap_res}__cap_{rescap_cap}.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice
.option seed=1
.temp {temp}
.param vdd={vdd}

* SG13G2 corner header for the CACE runs: the models, seed, temperature and supply of one locked corner
* cace/datasheet.py fills each {field} from a [[corner]] of signoff/dsm2-sg13g2.limits.toml, as signoff's own
* runs include them. A field line names the limits file's key that a field takes, then the kit's word for a
* value where the two differ ("none" for a corner that does not name the key). The diodes take the
* cross corners' typical models.
* field process = process
* field res = res, none typ
* field cap = cap, none typ
* field hbt = hbt, none typ
* field diode = process, sf tt, fs tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_{res}
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{cap}
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_{hbt}
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_{diode}
.include {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp {temp}
.param vdd={vdd}

# Power of the routed block at the typical library corner (1.2 V, 25 C), from the flow's final
# database, constraints and extracted parasitics, with OpenSTA's default switching activity.
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
report_power

# antenna check of the routed hg_cal
read_db $::env(HG_RESULTS)/6_final.odb
check_antennas -verbose

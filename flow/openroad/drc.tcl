# Routing check of the final layout, fill included
read_db $::env(SAFTEMP_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(SAFTEMP_DRC)

# Rows of one whole-circuit run, each with a plain description
# Each input line is a row of values.csv and the same row of table.md, joined by a bar
BEGIN {
    plain["calibration_time"] = "enable to calibration done"
    plain["calibration_time_source"] = "enable to calibration done, its row sweeps the sensor wiring"
    plain["calibration_temperature"] = "enable to calibration done, its row sweeps the temperature"
    plain["power"] = "power after calibration, sensor current excluded"
    plain["function_typical"] = "transimpedance of the whole circuit, its row at tt alone"
    plain["function_corners"] = "transimpedance of the whole circuit, its row at every corner"
    plain["offset_source"] = "input-referred offset after calibration, its row sweeps the sensor wiring"
    plain["offset"] = "input-referred offset after calibration, its row over mismatch at tt"
    plain["offset_corners"] = "input-referred offset after calibration, its row over mismatch at the other corners"
}

{
    split($1, value, ",")
    description = (value[1] in plain) ? plain[value[1]] : $3
    limit = $4
    gsub(/^ +| +$/, "", description)
    gsub(/^ +| +$/, "", limit)
    printf "  %-24s %9s %-4s  %-26s %s\n", value[1], value[3], value[4], limit, description
}

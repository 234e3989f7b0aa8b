* Sense stage trip point: the skewed inverter with its input tied to its output

vdd vdd 0 {vdd}

xsense trip trip vdd 0 sense

.save v(trip)
.tran 10p 3n

.meas tran trip_v AVG v(trip) FROM=2n TO=3n
.meas tran sense_trip_mv param='trip_v * 1e3'
.meas tran sense_trip_ratio param='trip_v / vdd'

.end

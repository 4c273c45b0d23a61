[converter]
kit = "sky130"
supply = "1.8 V"
reference_current = "1 uA"
sense_current_min = "1.1 uA"
sense_current_max = "5 uA"
gain = "0.4 us/uA"
conversion_rate_min = "200 kS/s"
active_current_max = "20 uA"
offset_max = "2 %FS"
powerdown_current_max = "200 nA"
release_time_max = "5 us"

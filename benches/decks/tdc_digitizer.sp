tdc digitizer thresholds
.include header.sp

* SUPPLY
VDD VDD 0 {vdd}
VIN IN 0 0

* DIGITIZERS
* The bench places here the devices that drive DB0 to DB12 in the flattened converter, with their gates on IN.

.options method=trap
.dc VIN 0 0.7 0.5m

.control
run
wrdata digitizers.txt v(db0)
.endc
.end

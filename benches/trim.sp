leyra-span trim search with mismatch, read inside the search transient
.include harness.sp

* 50 ohm source and load on the rf pins
rsource rfin 0 50
rload rfout 0 50

.include trim_search.sp

.control
* replica current in the top segment of rsense, at reset code 13 and after the search
let replica = -{$replica_probe}[ibody]
meas tran replica_reset find replica at=450n
meas tran replica_trimmed find replica at=3.1u
let untrimmed_pct = 100*(replica_reset - 100u)/100u
let trimmed_pct = 100*(replica_trimmed - 100u)/100u
let err_pct = abs(trimmed_pct)
let err_untrimmed_pct = abs(untrimmed_pct)
print untrimmed_pct trimmed_pct err_pct err_untrimmed_pct
.endc
.end

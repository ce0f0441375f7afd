.include trim_search.sp

.control
* hold the code for the analyses that follow
alterparam trim_hold = $&trim_code
reset
delete all
.endc

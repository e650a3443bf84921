start-up under the default tolerances: 0 to 4.0 v battery ramp in 50 us, judged against a settled run of the same circuit, load and code
.include ramp_body.sp
.end

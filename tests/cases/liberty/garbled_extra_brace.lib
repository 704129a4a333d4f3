/* Test input: a '}' on line 6 closes no group. */
library ("garbled_extra_brace") {
    time_unit : "1ns";
    cell ("c1") { area : 1.0; }
}
}

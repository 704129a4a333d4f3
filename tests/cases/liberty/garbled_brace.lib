/* Test input: the library group is never closed (one '}' short). */
library ("garbled_brace") {
    time_unit : "1ns";
    cell ("c1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }

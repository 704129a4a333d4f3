/* Test input: line 5 parses as nothing (no ':' and no '('). */
library ("garbled_line") {
    time_unit : "1ns";
    cell ("c1") {
        this line is not liberty
        area : 1.0;
    }
}

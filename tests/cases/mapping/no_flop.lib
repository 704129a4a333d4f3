/* Test input: one made-up inverter and no flop, so Yosys has no cell to map a register to. */
library ("nokit_no_flop") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, "pf") ;
    cell ("nokit_inv") {
        area : 3.5 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "!A" ;
        }
    }
}

/* Test input: made-up flops, a latch and a clock gate with the kit's state groups and no tables. */
library ("nokit_latch") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, "pf") ;
    cell ("nokit_dfxtp_1") {
        area : 20.5 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
    cell ("nokit_dfrtp_4") {
        area : 28.5 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
            clear : "!RESET_B" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("RESET_B") {
            direction : input ;
            capacitance : 0.004 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
    cell ("nokit_edfxtp_1") {
        area : 30.5 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "(D&DE) | (IQ&!DE)" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("DE") {
            direction : input ;
            capacitance : 0.003 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
    cell ("nokit_dlxtp_1") {
        area : 15.5 ;
        latch ("IQ", "IQ_N") {
            data_in : "D" ;
            enable : "GATE" ;
        }
        pin ("D") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("GATE") {
            direction : input ;
            clock : true ;
            capacitance : 0.002 ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
    cell ("nokit_dlclkp_1") {
        area : 17.5 ;
        clock_gating_integrated_cell : "latch_posedge" ;
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : true ;
            clock_gate_clock_pin : true ;
            capacitance : 0.004 ;
        }
        pin ("GATE") {
            direction : input ;
            clock_gate_enable_pin : true ;
            capacitance : 0.002 ;
        }
        pin ("GCLK") {
            direction : output ;
            clock_gate_out_pin : true ;
            state_function : "(CLK*M0)" ;
        }
        pin ("M0") {
            direction : internal ;
            internal_node : "M0" ;
        }
    }
}

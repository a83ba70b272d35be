library ("ccs_check_triangle_ps") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    capacitive_load_unit (1, "ff");
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VDD", 1.8);
    output_current_template ("obwire_ccs") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    cell ("triangle") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                output_current_rise () {
                    vector ("obwire_ccs") {
                        reference_time : 50;
                        index_1("10");
                        index_2("50");
                        index_3("100, 120, 175");
                        values("0, 2400, 0");
                    }
                }
                output_current_fall () {
                    vector ("obwire_ccs") {
                        reference_time : 50;
                        index_1("10");
                        index_2("82.5");
                        index_3("100, 250, 300");
                        values("0, -1500, 0");
                    }
                }
            }
        }
    }
}

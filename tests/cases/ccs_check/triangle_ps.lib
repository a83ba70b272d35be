library ("ccs_check_triangle_ps") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    capacitive_load_unit (1, "ff");
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VDD", 1.8);
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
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
                cell_rise ("delay_template") {
                    index_1("10");
                    index_2("50");
                    values("79.58524");
                }
                rise_transition ("delay_template") {
                    index_1("10");
                    index_2("50");
                    values("28.95668");
                }
                cell_fall ("delay_template") {
                    index_1("10");
                    index_2("82.5");
                    values("171.8606");
                }
                fall_transition ("delay_template") {
                    index_1("10");
                    index_2("82.5");
                    values("112.4871");
                }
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

library ("ccs_check_triangle") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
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
                    index_1("0.01");
                    index_2("0.05");
                    values("0.07958524");
                }
                rise_transition ("delay_template") {
                    index_1("0.01");
                    index_2("0.05");
                    values("0.02895668");
                }
                cell_fall ("delay_template") {
                    index_1("0.01");
                    index_2("0.0825");
                    values("0.1718606");
                }
                fall_transition ("delay_template") {
                    index_1("0.01");
                    index_2("0.0825");
                    values("0.1124871");
                }
                output_current_rise () {
                    vector ("obwire_ccs") {
                        reference_time : 0.05;
                        index_1("0.01");
                        index_2("0.05");
                        index_3("0.1, 0.12, 0.175");
                        values("0, 2.4, 0");
                    }
                }
                output_current_fall () {
                    vector ("obwire_ccs") {
                        reference_time : 0.05;
                        index_1("0.01");
                        index_2("0.0825");
                        index_3("0.1, 0.25, 0.3");
                        values("0, -1.5, 0");
                    }
                }
            }
        }
    }
}

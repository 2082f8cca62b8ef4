/* jorel__ff_n40C_1v95_sleep: sleep view, VDDL at 0 V and ISO asserted, written by jorel characterise */
library ("jorel__ff_n40C_1v95_sleep") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VNB", 0);
    voltage_map ("VDDL", 0);
    cell ("jorel_clamp0_1") {
        area : 7.5072;
        is_isolation_cell : true;
        /* sleep cases: a0 9.447 pW, a1 18.73 pW */
        cell_leakage_power : 0.01872747;
        leakage_power () {
            when : "!A&ISO";
            value : 0.009446642;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.01872747;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("ISO") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("jorel_clamp1_1") {
        area : 7.5072;
        is_isolation_cell : true;
        /* sleep cases: a0 0.1665 pW, a1 8.258 pW */
        cell_leakage_power : 0.008257844;
        leakage_power () {
            when : "!A&ISO";
            value : 0.0001664733;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.008257844;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("ISO") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("jorel_lsbuf_lh_cmls_1") {
        area : 22.5216;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (1.08, 1.95);
        output_voltage_range (1.6, 1.95);
        /* sleep cases: from_a0 0.9248 pW, from_a1 0.9248 pW */
        cell_leakage_power : 0.0009248335;
        leakage_power () {
            when : "!A";
            value : 0.0009248335;
        }
        pg_pin ("VDDL") {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("jorel_lsbuf_lh_en_1") {
        area : 22.5216;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (1.08, 1.95);
        output_voltage_range (1.6, 1.95);
        is_isolation_cell : true;
        /* sleep cases: from_a0 0.1614 pW, from_a1 0.05414 pW */
        cell_leakage_power : 0.0001613592;
        leakage_power () {
            when : "!A&ISO";
            value : 0.0001613592;
        }
        pg_pin ("VDDL") {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
        }
        pin ("ISO") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}

/* jorel__tt_025C_1v80_sleep: sleep view, VDDL at 0 V and ISO asserted, written by jorel characterise */
library ("jorel__tt_025C_1v80_sleep") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    voltage_map ("VDDL", 0);
    cell ("jorel_clamp0_1") {
        area : 7.5072;
        is_isolation_cell : true;
        /* sleep cases: a0 2.756 pW, a1 6.76 pW */
        cell_leakage_power : 0.006760336;
        leakage_power () {
            when : "!A&ISO";
            value : 0.002756037;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.006760336;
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
        /* sleep cases: a0 0.3106 pW, a1 3.686 pW */
        cell_leakage_power : 0.003686152;
        leakage_power () {
            when : "!A&ISO";
            value : 0.0003106492;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.003686152;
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
        /* sleep cases: from_a0 0.3785 pW, from_a1 0.3786 pW */
        cell_leakage_power : 0.0003785558;
        leakage_power () {
            when : "!A";
            value : 0.0003785558;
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
        /* sleep cases: from_a0 0.1124 pW, from_a1 0.1121 pW */
        cell_leakage_power : 0.0001123677;
        leakage_power () {
            when : "!A&ISO";
            value : 0.0001123677;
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

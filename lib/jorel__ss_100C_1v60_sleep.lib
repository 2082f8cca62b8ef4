/* jorel__ss_100C_1v60_sleep: sleep view, VDDL at 0 V and ISO asserted, written by jorel characterise */
library ("jorel__ss_100C_1v60_sleep") {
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
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    voltage_map ("VDDL", 0);
    cell ("jorel_clamp0_1") {
        area : 7.5072;
        is_isolation_cell : true;
        /* sleep cases: a0 5.174 pW, a1 6.514 pW */
        cell_leakage_power : 0.006513917;
        leakage_power () {
            when : "!A&ISO";
            value : 0.00517384;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.006513917;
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
        /* sleep cases: a0 9.207 pW, a1 9.096 pW */
        cell_leakage_power : 0.009207392;
        leakage_power () {
            when : "!A&ISO";
            value : 0.009207392;
        }
        leakage_power () {
            when : "A&ISO";
            value : 0.009095808;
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
        /* sleep cases: from_a0 17.96 pW, from_a1 17.96 pW */
        cell_leakage_power : 0.01796147;
        leakage_power () {
            when : "!A";
            value : 0.01796147;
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
        /* sleep cases: from_a0 14.14 pW, from_a1 14.14 pW */
        cell_leakage_power : 0.01414197;
        leakage_power () {
            when : "!A&ISO";
            value : 0.01414197;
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

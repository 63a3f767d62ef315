library (proto_tt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  operating_conditions (tt_025C_1v80) { process : 1; voltage : 1.8; temperature : 25; }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VDD, 1.8);
  voltage_map (KVDD, 1.8);
  voltage_map (VGND, 0);
  lu_table_template (ctbl) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); }
  lu_table_template (tbl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); }
  cell (ivsleep_tap) {
    area : 5.0048;
    dont_use : true;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
  }
  cell (ivsleep_fill_1) {
    area : 2.5024;
    dont_use : true;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
  }
  cell (ivsleep_fill_4) {
    area : 10.0096;
    dont_use : true;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
  }
  cell (ivsleep_header_8) {
    area : 25.0240;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : internal_power; voltage_name : VPWR; direction : output; switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; direction : input; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (SLEEP) { direction : input; capacitance : 0.02; switch_pin : true; related_power_pin : KVDD; related_ground_pin : VGND; }
  }
  cell (ivsleep_headerhvt_8) {
    area : 25.0240;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : internal_power; voltage_name : VPWR; direction : output; switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; direction : input; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (SLEEP) { direction : input; capacitance : 0.02; switch_pin : true; related_power_pin : KVDD; related_ground_pin : VGND; }
  }
  cell (ivsleep_ssinv_8) {
    area : 22.5216;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (A) { direction : input; capacitance : 0.005; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (SLEEP) { direction : input; capacitance : 0.005; related_power_pin : KVDD; related_ground_pin : VGND; }
    pin (SLEEP_B) { direction : input; capacitance : 0.005; related_power_pin : KVDD; related_ground_pin : VGND; }
    pin (Y) { direction : output; function : "!A"; related_power_pin : VPWR; related_ground_pin : VGND; max_capacitance : 0.5;
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "!SLEEP&SLEEP_B"; sdf_cond : "SLEEP==1'b0&&SLEEP_B==1'b1";
        cell_rise (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
        cell_fall (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
      }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "SLEEP&!SLEEP_B"; sdf_cond : "SLEEP==1'b1&&SLEEP_B==1'b0";
        cell_rise (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
        cell_fall (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
      }
    }
  }
  cell (ivsleep_aobuf_8) {
    area : 15.0144;
    always_on : true;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; physical_connection : device_layer; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (A) { direction : input; capacitance : 0.005; related_power_pin : KVDD; related_ground_pin : VGND; }
    pin (X) { direction : output; function : "A"; related_power_pin : KVDD; related_ground_pin : VGND; max_capacitance : 0.5;
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
        cell_fall (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
      }
    }
  }
  cell (ivsleep_retdff_1) {
    area : 137.6320;
    retention_cell : "retdff";
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "(D&RETN)|(IQ&!RETN)"; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (CLK) { direction : input; capacitance : 0.005; related_power_pin : VPWR; related_ground_pin : VGND; clock : true; }
    pin (D) { direction : input; capacitance : 0.002; related_power_pin : VPWR; related_ground_pin : VGND;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
      }
      timing () { related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
      }
    }
    pin (RETN) { direction : input; capacitance : 0.002; related_power_pin : KVDD; related_ground_pin : VGND; retention_pin (save_restore, "1");
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
      }
      timing () { related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_constraint (ctbl) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; related_power_pin : VPWR; related_ground_pin : VGND; max_capacitance : 0.3;
      timing () { related_pin : "CLK"; timing_sense : non_unate; timing_type : rising_edge;
        cell_rise (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
        cell_fall (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (tbl) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ("0.02, 0.2", "0.02, 0.2"); }
      }
    }
  }
  cell (ivsleep_discharge_1) {
    area : 17.5168;
    dont_touch : true;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VDD) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (KVDD) { pg_type : backup_power; voltage_name : KVDD; }
    pin (SLEEP) { direction : input; capacitance : 0.005; related_power_pin : KVDD; related_ground_pin : VGND; }
  }
}

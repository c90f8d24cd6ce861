/* sram16x16 at ff 27 C 1.2 V: characterised in ngspice on the drawn
   periphery + array + column sense (schematic view), bitcellmargins.views.charlib
   from ff_1p20V_27C.json (refine 1)
   constraint sweep resolution (s): {'setup_rise': 4.0000000000000004e-11, 'setup_fall': 4.0000000000000004e-11, 'hold_rise': 1.428571428571428e-11, 'hold_fall': 1.428571428571428e-11, 'write_rise': 9.999999999999999e-11, 'write_fall': 1.4285714285714285e-11}
   measured DIN hold after WE fall (s): rise -1.14e-10, fall -1e-10; written as max(measured, 0)
   floating bit lines (PCHB high after a write): a word line rising WE fall + g was written in every column for g up to 0.200 ns (swept -0.4 .. 0.3 ns) */
library (sram16x16_ff_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (ff_1p20V_27C) { process : 1; temperature : 27; voltage : 1.2; }
  default_operating_conditions : ff_1p20V_27C;
  voltage_map (VDD, 1.2);
  voltage_map (VNW, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VSUB, 0);
  lu_table_template (sram16x16_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200, 0.1000, 0.3000");
    index_2 ("0.0020, 0.0080, 0.0300, 0.1000");
  }
  cell (sram16x16) {
    area : 2304.97;
    is_macro_cell : true;
    dont_touch : true;
    interface_timing : true;
    cell_leakage_power : 88.352;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VNW) { voltage_name : VNW; pg_type : nwell; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VSUB) { voltage_name : VSUB; pg_type : pwell; }
    pg_pin (VGND0) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND1) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND2) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND3) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND4) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND5) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND6) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND7) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND8) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND9) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND10) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND11) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND12) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND13) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND14) { voltage_name : VSS; pg_type : primary_ground; }
    pg_pin (VGND15) { voltage_name : VSS; pg_type : primary_ground; }
    pin (WLIN0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN8) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN9) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN10) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN11) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN12) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN13) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN14) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WLIN15) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0756;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0143"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0756"); }
      }
    }
    pin (WE0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE0";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE1";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE1";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE2";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE2";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE3";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE3";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE4";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE4";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE5";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE5";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE6";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE6";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE7";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE8) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN8) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE8";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE8";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE9) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN9) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE9";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE9";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE10) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN10) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE10";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE10";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE11) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN11) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE11";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE11";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE12) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN12) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE12";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE12";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE13) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN13) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE13";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE13";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE14) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN14) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE14";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE14";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (WE15) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00409;
      min_pulse_width_high : 0.0143;
      internal_power () {
        rise_power (scalar) { values ("0.01739"); }
      }
    }
    pin (DIN15) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245;
      timing () {
        related_pin : "WE15";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.1400"); }
        fall_constraint (scalar) { values ("-0.1400"); }
      }
      timing () {
        related_pin : "WE15";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); }
      }
    }
    pin (PCHB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.03337;
      min_pulse_width_low : 0.0541;
    }
    pin (SAE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.05838;
      clock : true;
      min_pulse_width_high : 0.2667;
      internal_power () {
        rise_power (scalar) { values ("0.31874"); }
      }
    }
    pin (DOUT0) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT1) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT2) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT3) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT4) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT5) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT6) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT7) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT8) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT9) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT10) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT11) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT12) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT13) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT14) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
    pin (DOUT15) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1000;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sram16x16_delay) {
          values ("0.1895, 0.2037, 0.2381, 0.3253", \
          "0.2085, 0.2226, 0.2571, 0.3443", \
          "0.2186, 0.2326, 0.2670, 0.3543");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0265, 0.0367, 0.0712, 0.1885", \
          "0.0265, 0.0368, 0.0711, 0.1885", \
          "0.0265, 0.0363, 0.0711, 0.1885");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1751, 0.1927, 0.2315, 0.3276", \
          "0.1937, 0.2113, 0.2501, 0.3462", \
          "0.2048, 0.2224, 0.2611, 0.3572");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0343, 0.0456, 0.0767, 0.2015", \
          "0.0344, 0.0457, 0.0767, 0.2015", \
          "0.0346, 0.0459, 0.0767, 0.2015");
        }
      }
    }
  }
}

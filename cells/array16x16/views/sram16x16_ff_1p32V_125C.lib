/* sram16x16 at ff 125 C 1.32 V: characterised in ngspice on the drawn
   periphery + array + column sense (schematic view), bitcellmargins.views.charlib
   from ff_1p32V_125C.json (refine 1)
   constraint sweep resolution (s): {'setup_rise': 4.0000000000000004e-11, 'setup_fall': 4.0000000000000004e-11, 'hold_rise': 1.428571428571428e-11, 'hold_fall': 1.4285714285714288e-11, 'write_rise': 9.999999999999999e-11, 'write_fall': 9.999999999999999e-11}
   measured DIN hold after WE fall (s): rise -1e-10, fall -1e-10; written as max(measured, 0)
   floating bit lines (PCHB high after a write): a word line rising WE fall + g was written in every column for g up to 0.100 ns (swept -0.4 .. 0.3 ns) */
library (sram16x16_ff_1p32V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.32;
  operating_conditions (ff_1p32V_125C) { process : 1; temperature : 125; voltage : 1.32; }
  default_operating_conditions : ff_1p32V_125C;
  voltage_map (VDD, 1.32);
  voltage_map (VNW, 1.32);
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
    cell_leakage_power : 3596.525;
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
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN8) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN9) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN10) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN11) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN12) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN13) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN14) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WLIN15) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00093;
      min_pulse_width_high : 0.0677;
      timing () {
        related_pin : "WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
      }
      timing () {
        related_pin : "SAE";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0677"); }
      }
    }
    pin (WE0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN8) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN9) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN10) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN11) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN12) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN13) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN14) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.00419;
      min_pulse_width_high : 0.0000;
      internal_power () {
        rise_power (scalar) { values ("0.02200"); }
      }
    }
    pin (DIN15) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246;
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
      capacitance : 0.03397;
      min_pulse_width_low : 0.0516;
    }
    pin (SAE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.05954;
      clock : true;
      min_pulse_width_high : 0.2308;
      internal_power () {
        rise_power (scalar) { values ("0.40256"); }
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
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
          values ("0.1693, 0.1819, 0.2141, 0.2943", \
          "0.1768, 0.1894, 0.2216, 0.3018", \
          "0.1650, 0.1777, 0.2099, 0.2901");
        }
        rise_transition (sram16x16_delay) {
          values ("0.0259, 0.0357, 0.0681, 0.1754", \
          "0.0261, 0.0357, 0.0681, 0.1755", \
          "0.0262, 0.0351, 0.0679, 0.1755");
        }
        cell_fall (sram16x16_delay) {
          values ("0.1558, 0.1708, 0.2069, 0.3011", \
          "0.1630, 0.1780, 0.2142, 0.3084", \
          "0.1536, 0.1687, 0.2047, 0.2988");
        }
        fall_transition (sram16x16_delay) {
          values ("0.0328, 0.0431, 0.0751, 0.2015", \
          "0.0329, 0.0431, 0.0753, 0.2016", \
          "0.0330, 0.0434, 0.0752, 0.2016");
        }
      }
    }
  }
}

/* cot_inv_1 alone, with no timing group from A to Y */
library (cotally_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (cot_inv_1) {
    area : 4.2336;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.1;
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00285301;
      rise_capacitance : 0.00284945;
      fall_capacitance : 0.00285658;
      max_transition : 1.3;
    }
  }
}

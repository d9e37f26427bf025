/* cot_inv_1 alone, with a garbled number in row 2 of cell_fall */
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.015, 0.05, 0.15, 0.45, 1.3");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0180015, 0.0274496, 0.0517854, 0.120761, 0.31508", \
            "0.0304956, 0.0422263, 0.0665869, 0.135694, 0.330151", \
            "0.0476421, 0.0705211, 0.107905, 0.179062, 0.373442", \
            "0.070912, 0.112045, 0.181791, 0.300786, 0.504698", \
            "0.0999032, 0.165596, 0.286429, 0.50115, 0.845352" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.015, 0.05, 0.15, 0.45, 1.3");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0119817, 0.0249053, 0.059573, 0.159295, 0.441129", \
            "0.0205898, 0.0291786, 0.0599029, 0.159361, 0.441166", \
            "0.0455949, 0.0571629, 0.0782029, 0.162141, 0.441443", \
            "0.0891108, 0.10933, 0.148322, 0.221988, 0.450523", \
            "0.155557, 0.198257, 0.277014, 0.410314, 0.62202" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.015, 0.05, 0.15, 0.45, 1.3");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0163643, 0.0238545, 0.0430681, 0.0975733, 0.251224", \
            "0.0288495, 0.0391499, 0.058x7048, 0.113299, 0.267042", \
            "0.0469892, 0.0676516, 0.100163, 0.158707, 0.312347", \
            "0.074337, 0.112814, 0.175701, 0.280369, 0.449927", \
            "0.117655, 0.180992, 0.293488, 0.4878, 0.79223" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.015, 0.05, 0.15, 0.45, 1.3");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.00887548, 0.0184147, 0.0440411, 0.117714, 0.325962", \
            "0.0173871, 0.0233599, 0.0447658, 0.117789, 0.325987", \
            "0.0398201, 0.0483992, 0.0643279, 0.122996, 0.326222", \
            "0.0852798, 0.10004, 0.132309, 0.187664, 0.342134", \
            "0.147497, 0.189196, 0.253557, 0.360789, 0.524395" \
          );
        }
      }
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

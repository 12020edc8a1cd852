/* ---------------------------------------------------------------------
 * idsel_inv_1_typ.lib  Typical inverter with rise and fall tables apart
 * --------------------------------------------------------------------- */

/* Entry (i, j) of cell_rise is 0.1004 + 0.01 i + 0.001 j ns and of
 * cell_fall 0.0756 + 0.01 i + 0.001 j ns, so that the specify point, slew
 * 0.12 ns and load 0.015 pF, reads 0.1234 and 0.0986. */

library (idsel_typ_3p30V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 3;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (idsel_typ_3p30V_27C) {
    process : 1;
    temperature : 27;
    voltage : 3.3;
  }
  default_operating_conditions : idsel_typ_3p30V_27C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
    index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25");
  }
  cell (idsel_inv_1) {
    area : 7.56;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25");
          values ( \
            "0.1004, 0.1014, 0.1024, 0.1034, 0.1044, 0.1054, 0.1064", \
            "0.1104, 0.1114, 0.1124, 0.1134, 0.1144, 0.1154, 0.1164", \
            "0.1204, 0.1214, 0.1224, 0.1234, 0.1244, 0.1254, 0.1264", \
            "0.1304, 0.1314, 0.1324, 0.1334, 0.1344, 0.1354, 0.1364", \
            "0.1404, 0.1414, 0.1424, 0.1434, 0.1444, 0.1454, 0.1464", \
            "0.1504, 0.1514, 0.1524, 0.1534, 0.1544, 0.1554, 0.1564", \
            "0.1604, 0.1614, 0.1624, 0.1634, 0.1644, 0.1654, 0.1664" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25");
          values ( \
            "0.3002, 0.3012, 0.3022, 0.3032, 0.3042, 0.3052, 0.3062", \
            "0.3102, 0.3112, 0.3122, 0.3132, 0.3142, 0.3152, 0.3162", \
            "0.3202, 0.3212, 0.3222, 0.3232, 0.3242, 0.3252, 0.3262", \
            "0.3302, 0.3312, 0.3322, 0.3332, 0.3342, 0.3352, 0.3362", \
            "0.3402, 0.3412, 0.3422, 0.3432, 0.3442, 0.3452, 0.3462", \
            "0.3502, 0.3512, 0.3522, 0.3532, 0.3542, 0.3552, 0.3562", \
            "0.3602, 0.3612, 0.3622, 0.3632, 0.3642, 0.3652, 0.3662" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25");
          values ( \
            "0.0756, 0.0766, 0.0776, 0.0786, 0.0796, 0.0806, 0.0816", \
            "0.0856, 0.0866, 0.0876, 0.0886, 0.0896, 0.0906, 0.0916", \
            "0.0956, 0.0966, 0.0976, 0.0986, 0.0996, 0.1006, 0.1016", \
            "0.1056, 0.1066, 0.1076, 0.1086, 0.1096, 0.1106, 0.1116", \
            "0.1156, 0.1166, 0.1176, 0.1186, 0.1196, 0.1206, 0.1216", \
            "0.1256, 0.1266, 0.1276, 0.1286, 0.1296, 0.1306, 0.1316", \
            "0.1356, 0.1366, 0.1376, 0.1386, 0.1396, 0.1406, 0.1416" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25");
          values ( \
            "0.2008, 0.2018, 0.2028, 0.2038, 0.2048, 0.2058, 0.2068", \
            "0.2108, 0.2118, 0.2128, 0.2138, 0.2148, 0.2158, 0.2168", \
            "0.2208, 0.2218, 0.2228, 0.2238, 0.2248, 0.2258, 0.2268", \
            "0.2308, 0.2318, 0.2328, 0.2338, 0.2348, 0.2358, 0.2368", \
            "0.2408, 0.2418, 0.2428, 0.2438, 0.2448, 0.2458, 0.2468", \
            "0.2508, 0.2518, 0.2528, 0.2538, 0.2548, 0.2558, 0.2568", \
            "0.2608, 0.2618, 0.2628, 0.2638, 0.2648, 0.2658, 0.2668" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 3;
      capacitance : 0.003;
    }
  }
}

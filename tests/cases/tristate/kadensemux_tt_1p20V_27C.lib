/* EBUFN_X2 at tt 1.20 V 27 C for the tri-state check tests. Z's capacitance is about 1.1 times the
   mean of the check's two swing averages (5.388 and 5.770 fF), and each floating state's leakage is
   0.9 times the check's floating leakage (135.08 and 188.27 pW). The states with the driver on are
   the operating points of the characteriser's leakage deck and are not compared. */
library (kadensemux_tt_1p20V_27C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
  cell (EBUFN_X2) {
    area : 16.128;
    cell_leakage_power : 226.483;
    leakage_power () {
      value : 321.618;
      when : "!A&!EN_N";
    }
    leakage_power () {
      value : 121.575;
      when : "!A&EN_N";
    }
    leakage_power () {
      value : 273.295;
      when : "A&!EN_N";
    }
    leakage_power () {
      value : 169.445;
      when : "A&EN_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00308;
    }
    pin (EN_N) {
      direction : input;
      capacitance : 0.00549;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN_N";
      capacitance : 0.00614;
      rise_capacitance : 0.00614;
      fall_capacitance : 0.00614;
    }
  }
}

/* Two decoder cells for the leakage tests, values made up in pW */
library (leakage_two_cells) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions (leakage_two_cells) {
    voltage : 0.5;
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 2.5;
    leakage_power () {
      value : 1;
      when : "A&B";
    }
    leakage_power () {
      value : 2;
      when : "!A&B";
    }
    leakage_power () {
      value : 3;
      when : "A&!B";
    }
    leakage_power () {
      value : 4;
      when : "!A&!B";
    }
    pin (X) {
      direction : "output";
      function : "(A*B)";
    }
  }
  cell (sg13g2_nor2b_1) {
    area : 9.072;
    cell_leakage_power : 25;
    leakage_power () {
      value : 10;
      when : "!A*!B_N";
    }
    leakage_power () {
      value : 20;
      when : "!A*B_N";
    }
    leakage_power () {
      value : 30;
      when : "A*!B_N";
    }
    leakage_power () {
      value : 40;
      when : "A*B_N";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+!B_N)";
    }
  }
}

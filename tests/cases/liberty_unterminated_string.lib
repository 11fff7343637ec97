library (case_typ) {
  time_unit : "1ns;
  voltage_unit : "1V";
}

library (case_typ) {
  time_unit : "1ns";
  /* the comment below is never closed
}

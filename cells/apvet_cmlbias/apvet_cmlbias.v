// bias block with no logic: VBN is an analogue voltage set by the current into IREF
module apvet_cmlbias (IREF, VBN, VDD, VSS);
  input IREF;
  output VBN;
  inout VDD;
  inout VSS;
endmodule

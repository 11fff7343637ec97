module apvet_tap ();
endmodule

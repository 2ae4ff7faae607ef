module rows ();
  pavise_fill_1 fill ();
endmodule

// Stand-in models that give a level in the fight state, which the chain test must refuse

module avd_nor2a_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  assign Y = !((A|B)&CLK);
endmodule

module avd_nand2b_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  assign Y = !((A&B)|CLK);
endmodule

// Models cut off in the middle of a module
module avd_nor2a_1 (Y, A, B, CLK);
  output Y;
  assign Y = !((A|B)&

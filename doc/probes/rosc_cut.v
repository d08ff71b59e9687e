// Five-stage ring oscillator cut open at the NAND's B pin for static timing.
module rosc_cut (en, ring_in, ring_out);
  input en;
  input ring_in;
  output ring_out;

  wire s1;
  wire s2;
  wire s3;
  wire s4;

  sky130_fd_sc_hd__nand2_4 stage1 (.A(en), .B(ring_in), .Y(s1));
  sky130_fd_sc_hd__inv_4 stage2 (.A(s1), .Y(s2));
  sky130_fd_sc_hd__inv_4 stage3 (.A(s2), .Y(s3));
  sky130_fd_sc_hd__inv_4 stage4 (.A(s3), .Y(s4));
  sky130_fd_sc_hd__inv_4 stage5 (.A(s4), .Y(ring_out));
endmodule

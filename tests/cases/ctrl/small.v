/* Small gate netlist in the form of the flow's synthesis output */

(* top =  1  *)
module ctrl(CLK, PD, EN_BIAS, RUN, RDY);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output EN_BIAS;
  wire EN_BIAS;
  output RUN;
  wire RUN;
  output RDY;
  wire RDY;
  wire _0_;
  wire _1_;
  wire _2_;
  (* hdlname = "release_sync" *)
  wire \release_sync[0] ;
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(PD),
    .Y(_0_)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(_1_)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__dfrtp_1 \release_sync[0]$_DFF_PP0_  (
    .CLK(CLK),
    .D(_1_),
    .Q(\release_sync[0] ),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \release_sync[1]$_DFF_PP0_  (
    .CLK(CLK),
    .D(\release_sync[0] ),
    .Q(EN_BIAS),
    .RESET_B(_0_)
  );
  assign _2_ = EN_BIAS;
  sky130_fd_sc_hd__dfrtp_1 \RUN$_DFF_PP0_  (
    .CLK(CLK),
    .D(_2_),
    .Q(RUN),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \RDY$_DFF_PP0_  (
    .CLK(CLK),
    .D(RUN),
    .Q(RDY),
    .RESET_B(_0_)
  );
endmodule

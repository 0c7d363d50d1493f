`timescale 1ns / 1ps

module logic_tb (
    input  logic        reference,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        near,
    input  logic        ref_lost,
    input  logic        wake,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [35:0] outputs
);

  logic en_bias, en_reg, en_ring, en_ls, en_cp, preset, fast_lock, dac_en, odd, div_rstb, arm, strong_leg, en_sbuf, coil_on;
  logic [5:0] code;
  logic [3:0] icp;
  logic [2:0] band, m;

  dorac_ctrl ctrl (
      .\ref (reference), .rst_n, .fb, .near, .ref_lost, .wake, .addr, .wdata, .we, .rdata,
      .en_bias, .en_reg, .en_ring, .en_ls, .en_cp, .preset, .fast_lock, .dac_en, .code, .icp, .band, .m, .odd,
      .div_rstb, .arm, .\strong (strong_leg), .en_sbuf, .coil_on
  );

  // one vector for the bench, so a cycle needs a single read
  assign outputs = {fast_lock, ctrl.fail_flag, ctrl.locked_flag, ctrl.state, coil_on, en_sbuf, strong_leg, arm, div_rstb,
                    odd, m, band, icp, code, dac_en, preset, en_cp, en_ls, en_ring, en_reg, en_bias};

endmodule

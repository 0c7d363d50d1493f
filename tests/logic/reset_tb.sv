`timescale 1ns / 1ps

module reset_tb;

  logic rst_n;
  logic reference = 1'b0, fb = 1'b0, near = 1'b0, ref_lost = 1'b0, wake = 1'b0, we = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic en_bias, en_reg, en_ring, en_ls, en_cp, preset, fast_lock, dac_en, odd, div_rstb, arm, strong_leg, en_sbuf, coil_on;
  logic [5:0] code;
  logic [3:0] icp;
  logic [2:0] band, m;

  dorac_ctrl ctrl (
      .\ref (reference), .rst_n, .fb, .near, .ref_lost, .wake, .addr, .wdata, .we, .rdata,
      .en_bias, .en_reg, .en_ring, .en_ls, .en_cp, .preset, .fast_lock, .dac_en, .code, .icp, .band, .m, .odd,
      .div_rstb, .arm, .\strong (strong_leg), .en_sbuf, .coil_on
  );

  always #10 reference = ~reference;

  localparam int OUTPUTS = 19;
  logic [OUTPUTS-1:0] unknown = '0;
  int wrong = 0;

  // every output, then its value after reset
  task automatic sample(input bit compare);
    logic [OUTPUTS-1:0] seen;
    seen = {$isunknown(rdata), $isunknown(en_bias), $isunknown(en_reg), $isunknown(en_ring),
            $isunknown(en_ls), $isunknown(en_cp), $isunknown(preset), $isunknown(fast_lock), $isunknown(dac_en),
            $isunknown(code), $isunknown(icp), $isunknown(band), $isunknown(m), $isunknown(odd),
            $isunknown(div_rstb), $isunknown(arm), $isunknown(strong_leg), $isunknown(en_sbuf),
            $isunknown(coil_on)};
    unknown |= seen;
    if (compare && {en_bias, en_reg, en_ring, en_ls, en_cp, preset, fast_lock, dac_en, div_rstb, arm, strong_leg,
                    en_sbuf, coil_on} !== 13'b0) begin
      $display("reset: an enable is high");
      wrong++;
    end
    if (compare && {code, icp, band, m, odd} !== {6'd32, 4'd8, 3'd4, 3'd0, 1'b0}) begin
      $display("reset: codes %0d %0d %0d %0d %0d", code, icp, band, m, odd);
      wrong++;
    end
  endtask

  // rst_n stays unknown until the reset is applied, as at power-up
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 sample(1'b1);
    #55 sample(1'b1);
    rst_n = 1'b1;
    repeat (8) @(negedge reference) sample(1'b1);

    // fb running and the register port swept
    fork
      repeat (200) #3.7 fb = ~fb;
    join_none
    for (int address = 0; address < 16; address++) begin
      @(negedge reference) addr = 4'(address);
      #1 sample(1'b1);
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_value_errors = %0d", wrong);
    $finish;
  end

endmodule

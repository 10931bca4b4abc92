`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 24;
  localparam int CYCLES_BEFORE = 3;
  localparam int CYCLES_HELD = 4;
  localparam int CYCLES_AFTER = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic [7:0] dout = 8'bx;

  logic [4:0] addr;
  logic [7:0] din;
  logic       write, read, nblen, busy, done, found, assist_off_pass;
  logic [1:0] trim, code;

  trim_sequencer dut (
    .clk, .rst_n, .start, .addr, .din, .write, .read, .nblen, .trim,
    .dout, .busy, .done, .code, .found, .assist_off_pass
  );

  always #5 clk = ~clk;

  // OUTPUT CHECK
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  int samples = 0;

  assign outputs = {addr, din, write, read, nblen, trim, busy, done, code, found, assist_off_pass};

  task automatic check_outputs();
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) seen_unknown[bit_index] = 1'b1;
    samples++;
  endtask

  function automatic string output_name(input int bit_index);
    if (bit_index >= 19) return $sformatf("addr[%0d]", bit_index - 19);
    if (bit_index >= 11) return $sformatf("din[%0d]", bit_index - 11);
    case (bit_index)
      10: return "write";
      9:  return "read";
      8:  return "nblen";
      7:  return "trim[1]";
      6:  return "trim[0]";
      5:  return "busy";
      4:  return "done";
      3:  return "code[1]";
      2:  return "code[0]";
      1:  return "found";
      default: return "assist_off_pass";
    endcase
  endfunction

  // SEQUENCE
  // The clock runs with start and dout unknown, so the flops hold X until the reset, which is
  // asserted and released between clock edges.
  initial begin
    repeat (CYCLES_BEFORE) @(posedge clk);
    #2 rst_n = 1'b0;
    #1 check_outputs();

    start = 1'b0;
    repeat (CYCLES_HELD) begin
      @(posedge clk) #1 check_outputs();
      @(negedge clk) #1 check_outputs();
    end

    @(posedge clk) #3 rst_n = 1'b1;
    repeat (CYCLES_AFTER) begin
      @(posedge clk) #1 check_outputs();
      @(negedge clk) #1 check_outputs();
    end

    for (int bit_index = OUTPUT_BITS - 1; bit_index >= 0; bit_index--)
      if (seen_unknown[bit_index]) $display("# unknown: %s", output_name(bit_index));
    $display("# reset test: %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule

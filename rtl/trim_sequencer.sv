// Test-mode screen that finds the lowest NBL trim code at which every cell writes both ways.
module trim_sequencer (
  input  logic       clk,
  input  logic       rst_n,              // asynchronous, active low
  input  logic       start,
  output logic [4:0] addr,
  output logic [7:0] din,
  output logic       write,
  output logic       read,
  output logic       nblen,
  output logic [1:0] trim,
  input  logic [7:0] dout,               // valid at the end of a read cycle
  output logic       busy,
  output logic       done,
  output logic [1:0] code,
  output logic       found,
  output logic       assist_off_pass
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    WRITE_INVERSE,
    READ_INVERSE,
    WRITE_PATTERN,
    READ_PATTERN
  } state_t;

  // Setting 0 is the assist off, settings 1 to 4 are codes 0 to 3.
  localparam logic [2:0] SETTING_OFF  = 3'd0;
  localparam logic [2:0] SETTING_LAST = 3'd4;
  localparam logic [1:0] PRESET_CODE  = 2'd3;
  localparam logic [1:0] DEFAULT_CODE = 2'd1;

  state_t     state;
  logic [4:0] word;
  logic [2:0] setting;
  logic       mismatch;                  // a read of this setting disagreed

  // CHECKERBOARD
  // Bit i of a word sits in column 2i + A0 of row A[4:1], so the physical checkerboard
  // gives every bit of a word the parity of row and A0.
  function automatic logic [7:0] pattern(input logic [1:0] row_and_a0);
    pattern = {8{row_and_a0[1] ^ row_and_a0[0]}};
  endfunction

  logic [7:0] expected;
  logic       read_error;
  logic       last_word;
  logic       setting_pass;
  logic [1:0] setting_code;

  assign expected     = (state == READ_INVERSE) ? ~pattern(word[1:0]) : pattern(word[1:0]);
  assign read_error   = read && (dout != expected);
  assign last_word    = (word == 5'd31);
  assign setting_pass = !(mismatch || read_error);
  assign setting_code = setting[1:0] - 2'd1;

  // MACRO CYCLE
  assign addr  = word;
  assign din   = (state == WRITE_INVERSE) ? ~pattern(word[1:0]) : pattern(word[1:0]);
  assign write = (state == PRESET) || (state == WRITE_INVERSE) || (state == WRITE_PATTERN);
  assign read  = (state == READ_INVERSE) || (state == READ_PATTERN);
  assign busy  = (state != IDLE);

  // Between screens the macro runs at the result, or at the default code.
  always_comb begin
    if (state == PRESET) begin
      nblen = 1'b1;
      trim  = PRESET_CODE;
    end else if (busy) begin
      nblen = (setting != SETTING_OFF);
      trim  = (setting == SETTING_OFF) ? 2'd0 : setting_code;
    end else begin
      nblen = 1'b1;
      trim  = code;
    end
  end

  // SCREEN
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      word            <= '0;
      setting         <= SETTING_OFF;
      mismatch        <= 1'b0;
      done            <= 1'b0;
      code            <= DEFAULT_CODE;
      found           <= 1'b0;
      assist_off_pass <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state           <= PRESET;
            word            <= '0;
            done            <= 1'b0;
            code            <= DEFAULT_CODE;
            found           <= 1'b0;
            assist_off_pass <= 1'b0;
          end
        end

        PRESET: begin
          word <= word + 5'd1;
          if (last_word) begin
            state    <= WRITE_INVERSE;
            setting  <= SETTING_OFF;
            mismatch <= 1'b0;
          end
        end

        WRITE_INVERSE: begin
          word <= word + 5'd1;
          if (last_word) state <= READ_INVERSE;
        end

        READ_INVERSE: begin
          word     <= word + 5'd1;
          mismatch <= mismatch || read_error;
          if (last_word) state <= WRITE_PATTERN;
        end

        WRITE_PATTERN: begin
          word <= word + 5'd1;
          if (last_word) state <= READ_PATTERN;
        end

        READ_PATTERN: begin
          word     <= word + 5'd1;
          mismatch <= mismatch || read_error;
          if (last_word) begin
            mismatch <= 1'b0;

            // The assist-off result is a flag only. The first code that passes ends the screen.
            if (setting == SETTING_OFF) begin
              assist_off_pass <= setting_pass;
            end else if (setting_pass) begin
              found <= 1'b1;
              code  <= setting_code;
            end

            if ((setting != SETTING_OFF && setting_pass) || setting == SETTING_LAST) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              state   <= WRITE_INVERSE;
              setting <= setting + 3'd1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule

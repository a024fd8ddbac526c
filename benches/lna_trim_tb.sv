// Self-checking testbenches of the trim register: serial loads, and reset with unknown inputs.
`timescale 1ns / 1ps

module lna_trim_tb;

  // SERIAL TIMING, AT THE LIMITS OF THE TABLE
  localparam time T_SCK_HIGH = 40;
  localparam time T_SCK_LOW = 60;
  localparam time T_SETUP = 10;     // SDI before the SCK rising edge
  localparam time T_HOLD = 10;      // SDI after the SCK rising edge
  localparam time T_SCK_LE = 50;    // last SCK rising edge to LE rising edge
  localparam time T_LE_SCK = 50;    // LE rising edge to next SCK rising edge
  localparam time T_LE_HIGH = 40;
  localparam time T_LE_LOW = 40;
  localparam time T_RESET = 20;     // RST_N low
  localparam time T_RECOVERY = 25;  // RST_N release to next SCK or LE rising edge

  localparam logic [4:0] RESET_CODE = 5'b10000;
  localparam int FIXED_UNITS = 42;
  localparam int RANDOM_LOADS = 200;

  logic rst_n;
  logic sck;
  logic sdi;
  logic le;
  logic [4:0] trim;
  logic [6:0] units;

  logic [4:0] loaded;  // code that TRIM must hold
  int checks;
  int failures;
  logic [4:0] random_code;
  int seed = 32'h4c4e4131;

  lna_trim dut (.RST_N(rst_n), .SCK(sck), .SDI(sdi), .LE(le), .TRIM(trim));
  lna_dac_model dac (.TRIM(trim), .UNITS(units));

  // CHECKS
  task automatic expect_code(input logic [4:0] code, input string where);
    checks++;
    if (trim !== code || units !== 7'(FIXED_UNITS + code)) begin
      failures++;
      $display("FAIL %s at %0t: TRIM %b (%0d units), expected %b (%0d units)",
               where, $time, trim, units, code, FIXED_UNITS + code);
    end
  endtask

  // SERIAL LOAD
  // Starts T_SETUP before the first SCK rising edge and ends at the last falling edge. SDI is
  // unknown outside its setup and hold window, so a sample taken at the wrong time shows up as
  // an unknown code. TRIM must hold the loaded code until LE rises.
  task automatic shift_bits(input logic [4:0] code, input int count);
    for (int index = 4; index > 4 - count; index--) begin
      if (index < 4) #(T_SCK_LOW - T_SETUP);
      sdi = code[index];
      #(T_SETUP) sck = 1'b1;
      #(T_HOLD) sdi = 1'bx;
      expect_code(loaded, "hold while shifting");
      #(T_SCK_HIGH - T_HOLD) sck = 1'b0;
    end
  endtask

  // Host habit 1: LE pulsed once SCK has stopped. It ends at the earliest time the next load
  // may start, so the LE to SCK spacing is at its limit too.
  task automatic load_pulsed(input logic [4:0] code);
    le = 1'b0;
    shift_bits(code, 5);
    #(T_SCK_LE - T_SCK_HIGH) le = 1'b1;
    loaded = code;
    #1 expect_code(code, "after LE pulse");
    #(T_LE_HIGH - 1) le = 1'b0;
  endtask

  // Host habit 2: LE raised with no further SCK edge and left high through the next shift,
  // so a holding register that follows the shift register while LE is high fails.
  task automatic load_left_high(input logic [4:0] code);
    shift_bits(code, 5);
    le = 1'b0;
    #(T_LE_LOW) le = 1'b1;
    loaded = code;
    #1 expect_code(code, "after LE left high");
    #(T_LE_SCK - T_SETUP - 1);
  endtask

  // Reset between two SCK edges after some bits of a load, released at the recovery limit of
  // the next LE edge. The shift register resets too, so that LE edge loads code 16.
  task automatic reset_mid_shift(input logic [4:0] code, input int count);
    le = 1'b0;
    shift_bits(code, count);
    #5 rst_n = 1'b0;
    loaded = RESET_CODE;
    #1 expect_code(RESET_CODE, "reset mid-shift");
    #(T_RESET - 1) rst_n = 1'b1;
    #(T_RECOVERY) le = 1'b1;
    #1 expect_code(RESET_CODE, "LE after reset");
    #(T_LE_HIGH - 1) le = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    checks = 0;
    failures = 0;
    sck = 1'b0;
    sdi = 1'bx;
    le = 1'b0;
    loaded = RESET_CODE;
    rst_n <= 1'b0;
    #(T_RESET) rst_n = 1'b1;
    expect_code(RESET_CODE, "power-up reset");
    #(T_RECOVERY);

    // EVERY CODE, BOTH HABITS
    for (int code = 0; code < 32; code++) load_pulsed(5'(code));
    for (int code = 0; code < 32; code++) load_left_high(5'(code));

    // RESET DURING A LOAD
    for (int count = 1; count < 5; count++) begin
      load_pulsed(5'b00101 << (count - 1));
      reset_mid_shift(5'b01111, count);
      load_pulsed(5'b01011 ^ 5'(count));
    end

    // SEEDED RANDOM LOADS
    for (int load = 0; load < RANDOM_LOADS; load++) begin
      random_code = 5'($random(seed));
      if ($random(seed) & 1) load_pulsed(random_code);
      else load_left_high(random_code);
    end

    #(T_LE_LOW) expect_code(loaded, "idle");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule


// Reset from time 0 with SCK, SDI and LE each held at 0, 1, x or z, one register for every
// combination. RST_N goes low at time 0 from a nonblocking assignment, so the registers see
// the x-to-0 edge of a reset pin at power-up after they start waiting on it.
module lna_trim_reset_tb;

  localparam logic [4:0] RESET_CODE = 5'b10000;
  localparam logic [3:0] LEVELS = {1'b0, 1'b1, 1'bx, 1'bz};
  localparam int STATES = 64;

  logic rst_n;
  logic [4:0] trim [STATES];

  int checks;
  int failures;
  int unknown_outputs;

  for (genvar state = 0; state < STATES; state++) begin : register
    lna_trim dut (
      .RST_N(rst_n),
      .SCK(LEVELS[state % 4]),
      .SDI(LEVELS[(state / 4) % 4]),
      .LE(LEVELS[state / 16]),
      .TRIM(trim[state])
    );
  end

  // Icarus 13 reads $isunknown wrongly on a bit of an unpacked array element, so every bit
  // is compared with 0 and 1 instead.
  function automatic int unknown_bits(input logic [4:0] value);
    int count = 0;
    for (int index = 0; index < 5; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_all(input string where);
    for (int state = 0; state < STATES; state++) begin
      checks++;
      unknown_outputs += unknown_bits(trim[state]);
      if (trim[state] !== RESET_CODE) begin
        failures++;
        $display("FAIL %s, state %0d: TRIM %b", where, state, trim[state]);
      end
    end
  endtask

  initial begin
    checks = 0;
    failures = 0;
    unknown_outputs = 0;
    rst_n <= 1'b0;

    #20 check_all("reset held");

    // Released with the inputs still held, so no register sees a clock edge
    rst_n = 1'b1;
    #20 check_all("reset released");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

// ==========================================================================
// ninrow_trim.sv  Replica tap-code trim search
// ==========================================================================
module ninrow_trim (
  input  logic        clk,
  input  logic        por_n,
  input  logic        rst_n,
  input  logic        vddl_ok,
  input  logic        rrdv_en,
  input  logic        retrim,
  input  logic        host_req,
  input  logic        host_we,
  input  logic [3:0]  host_addr,
  input  logic [15:0] host_din,
  output logic        host_ack,
  output logic [15:0] host_dout,
  output logic        trim_done,
  output logic        trim_fail,
  output logic [2:0]  trim_code,
  output logic        mem_ce,
  output logic        mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_din,
  output logic [2:0]  mem_tap,
  output logic        mem_rrdv_en,
  input  logic [15:0] mem_dout
);

  typedef enum logic [2:0] {
    IDLE,
    SEARCH_WAKE,
    SEARCH_RUN,
    SEARCH_DRAIN,
    HOST_WAKE,
    HOST_ACCESS,
    HOST_READ
  } state_t;

  localparam logic [15:0] EVEN_ROW = 16'hAAAA;
  localparam logic [15:0] ODD_ROW  = 16'h5555;

  // --------------------------------------------------------------------------
  // Reset synchronisers
  // --------------------------------------------------------------------------
  // Both resets assert at once and release on the second rising edge. The
  // warm reset is also asserted by por_n, so the sequencer never runs while
  // the code and flags are held.
  logic [1:0] por_sync;
  logic [1:0] warm_sync;
  logic       por_ok;
  logic       seq_ok;
  logic       warm_n;

  assign warm_n = por_n & rst_n;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n) por_sync <= 2'b00;
    else        por_sync <= {por_sync[0], 1'b1};

  always_ff @(posedge clk or negedge warm_n)
    if (!warm_n) warm_sync <= 2'b00;
    else         warm_sync <= {warm_sync[0], 1'b1};

  assign por_ok = por_sync[1];
  assign seq_ok = warm_sync[1];

  // --------------------------------------------------------------------------
  // Retention rail synchroniser
  // --------------------------------------------------------------------------
  logic [1:0] vddl_sync;

  always_ff @(posedge clk or negedge seq_ok)
    if (!seq_ok) vddl_sync <= 2'b00;
    else         vddl_sync <= {vddl_sync[0], vddl_ok};

  // --------------------------------------------------------------------------
  // Sequencer registers
  // --------------------------------------------------------------------------
  state_t      state;
  logic [5:0]  step;
  logic        ce_q;
  logic        we_q;
  logic [3:0]  addr_q;
  logic [15:0] din_q;
  logic        check_q;
  logic        inverse_q;
  logic        read_1;
  logic        check_1;
  logic        odd_1;
  logic        inverse_1;
  logic        check_2;
  logic        odd_2;
  logic        inverse_2;
  logic [15:0] read_data;
  logic        error;

  // --------------------------------------------------------------------------
  // Code and flags, cleared by por_n only
  // --------------------------------------------------------------------------
  logic [2:0] code;
  logic       done;
  logic       fail;
  logic       pending;

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------
  logic        rrdv_ready;
  logic        start_search;
  logic        take_retrim;
  logic        take_host;
  logic        judge;
  logic        pass;
  logic        begin_pass;
  logic [15:0] expected_2;

  assign rrdv_ready   = (mem_rrdv_en == rrdv_en);
  assign start_search = seq_ok && state == IDLE && pending && rrdv_ready
                        && (vddl_sync[1] || !rrdv_en);
  assign take_retrim  = seq_ok && state == IDLE && !pending && retrim;
  assign take_host    = seq_ok && state == IDLE && !pending && !retrim && done
                        && host_req && !host_ack && rrdv_ready;
  assign judge        = seq_ok && state == SEARCH_DRAIN && !ce_q && !check_1 && !check_2;
  assign pass         = judge && !error;
  assign begin_pass   = start_search || (judge && !pass && code != 3'd7);
  assign expected_2   = (odd_2 ? ODD_ROW : EVEN_ROW) ^ {16{inverse_2}};

  // --------------------------------------------------------------------------
  // Code and flags
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge por_ok)
    if (!por_ok) begin
      code    <= 3'd0;
      done    <= 1'b0;
      fail    <= 1'b0;
      pending <= 1'b1;
    end else if (start_search) begin
      code <= 3'd0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (take_retrim) begin
      pending <= 1'b1;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (pass) begin
      if (code != 3'd7) code <= code + 3'd1;
      done    <= 1'b1;
      pending <= 1'b0;
    end else if (judge) begin
      if (code == 3'd7) begin
        fail    <= 1'b1;
        done    <= 1'b1;
        pending <= 1'b0;
      end else begin
        code <= code + 3'd1;
      end
    end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  // Every access is registered here on the rising edge and launched to the
  // macro on the next falling edge. The macro samples it on the rising edge
  // after that, and its data is captured into read_data on the following
  // rising edge, 20 ns after the sampling edge against 6 ns access time.
  // Each burst from idle opens with one wake cycle, a read whose data is
  // dropped, so that ce is high for a whole cycle before the first access.
  always_ff @(posedge clk or negedge seq_ok)
    if (!seq_ok) begin
      state     <= IDLE;
      step      <= 6'd0;
      ce_q      <= 1'b0;
      we_q      <= 1'b0;
      addr_q    <= 4'd0;
      din_q     <= 16'd0;
      check_q   <= 1'b0;
      inverse_q <= 1'b0;
      read_1    <= 1'b0;
      check_1   <= 1'b0;
      odd_1     <= 1'b0;
      inverse_1 <= 1'b0;
      check_2   <= 1'b0;
      odd_2     <= 1'b0;
      inverse_2 <= 1'b0;
      read_data <= 16'd0;
      error     <= 1'b0;
      host_ack  <= 1'b0;
    end else begin
      host_ack <= 1'b0;

      if (begin_pass) begin
        ce_q    <= 1'b1;
        we_q    <= 1'b0;
        addr_q  <= 4'd0;
        check_q <= 1'b0;
        step    <= 6'd0;
        error   <= 1'b0;
        state   <= SEARCH_WAKE;
      end else case (state)
        IDLE:
          if (take_host) begin
            ce_q    <= 1'b1;
            we_q    <= 1'b0;
            addr_q  <= host_addr;
            check_q <= 1'b0;
            state   <= HOST_WAKE;
          end

        // step is {inverse, read, row}: write, read, write inverse, read inverse
        SEARCH_WAKE, SEARCH_RUN:
          if (state == SEARCH_RUN && step == 6'd0) begin
            ce_q    <= 1'b0;
            we_q    <= 1'b0;
            check_q <= 1'b0;
            state   <= SEARCH_DRAIN;
          end else begin
            ce_q      <= 1'b1;
            we_q      <= !step[4];
            addr_q    <= step[3:0];
            din_q     <= (step[0] ? ODD_ROW : EVEN_ROW) ^ {16{step[5]}};
            check_q   <= step[4];
            inverse_q <= step[5];
            step      <= step + 6'd1;
            state     <= SEARCH_RUN;
          end

        SEARCH_DRAIN:
          if (judge)
            state <= IDLE;

        HOST_WAKE: begin
          ce_q   <= 1'b1;
          we_q   <= host_we;
          addr_q <= host_addr;
          din_q  <= host_din;
          state  <= HOST_ACCESS;
        end

        HOST_ACCESS: begin
          ce_q <= 1'b0;
          we_q <= 1'b0;
          if (we_q) begin
            host_ack <= 1'b1;
            state    <= IDLE;
          end else begin
            state <= HOST_READ;
          end
        end

        HOST_READ: begin
          host_ack <= 1'b1;
          state    <= IDLE;
        end

        default:
          state <= IDLE;
      endcase

      // read pipeline
      read_1    <= ce_q && !we_q;
      check_1   <= ce_q && !we_q && check_q;
      odd_1     <= addr_q[0];
      inverse_1 <= inverse_q;
      check_2   <= check_1;
      odd_2     <= odd_1;
      inverse_2 <= inverse_1;

      if (read_1)
        read_data <= mem_dout;

      // Case inequality, so that an unknown read in simulation counts as a
      // miss. Synthesis sees a plain compare.
      if (check_2 && read_data !== expected_2)
        error <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Macro pins, launched on the falling edge
  // --------------------------------------------------------------------------
  // rrdv_en is copied only when ce is low before and after the edge.
  always_ff @(negedge clk or negedge seq_ok)
    if (!seq_ok) begin
      mem_ce      <= 1'b0;
      mem_we      <= 1'b0;
      mem_addr    <= 4'd0;
      mem_din     <= 16'd0;
      mem_rrdv_en <= 1'b0;
    end else begin
      mem_ce   <= ce_q;
      mem_we   <= we_q;
      mem_addr <= addr_q;
      mem_din  <= din_q;
      if (!ce_q && !mem_ce)
        mem_rrdv_en <= rrdv_en;
    end

  always_ff @(negedge clk or negedge por_ok)
    if (!por_ok) mem_tap <= 3'd0;
    else         mem_tap <= code;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  assign host_dout = read_data;
  assign trim_done = done;
  assign trim_fail = fail;
  assign trim_code = code;

endmodule

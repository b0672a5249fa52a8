// ------------------------------------------------------------------------------------------------------------
// edge_meter.sv  Feedback edges counted between reference boundaries
// ------------------------------------------------------------------------------------------------------------
module edge_meter #(
  parameter int WIDTH   = 8,
  parameter int TIMEOUT = 14
) (
  input  logic             clk_ref,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             boundary,
  output logic             busy,
  output logic             done,
  output logic             good,
  output logic [WIDTH-1:0] count,
  output logic             slip
);

  // ==========================================================================================================
  // Boundary marker on the falling edge of REF
  // ==========================================================================================================
  logic request;
  logic marker;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)        request <= 1'b0;
    else if (boundary) request <= ~request;

  // Each boundary flips the marker half a cycle after it is asked for. Locked fb edges sit near REF's rising
  // edge, so the fb domain samples the marker far from its transitions.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) marker <= 1'b0;
    else        marker <= request;

  // ==========================================================================================================
  // fb domain
  // ==========================================================================================================
  logic             marker_fb;
  logic             marker_seen;
  logic [WIDTH-1:0] edges;
  logic [WIDTH-1:0] snapshot;

  sync2 marker_sync (.clk(fb), .rst_n, .d(marker), .q(marker_fb));

  // The edge counter never clears, so every fb edge falls in exactly one interval and the intervals add up to
  // a running count.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      marker_seen <= 1'b0;
      edges       <= '0;
      snapshot    <= '0;
    end else begin
      marker_seen <= marker_fb;
      edges       <= edges + WIDTH'(1);
      if (marker_fb != marker_seen) snapshot <= edges;
    end

  // ==========================================================================================================
  // Edge-by-edge slip detector
  // ==========================================================================================================
  // REF/2 toggles on REF's falling edge, and in lock every fb edge must find it flipped since the last fb
  // edge. A repeat means a REF edge or an fb edge went missing, so the running count of REF edges minus fb
  // edges has moved. Repeats are counted in Gray code so that the count can cross with a synchroniser a bit.
  logic       ref_half;
  logic       half_fb;
  logic       half_seen;
  logic [1:0] repeats;
  logic [1:0] repeats_ref;
  logic [1:0] repeats_last;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) ref_half <= 1'b0;
    else        ref_half <= ~ref_half;

  sync2 half_sync (.clk(fb), .rst_n, .d(ref_half), .q(half_fb));

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      half_seen <= 1'b0;
      repeats   <= 2'b00;
    end else begin
      half_seen <= half_fb;
      if (half_fb == half_seen) repeats <= {repeats[0], ~repeats[1]};
    end

  sync2 repeats_sync0 (.clk(clk_ref), .rst_n, .d(repeats[0]), .q(repeats_ref[0]));
  sync2 repeats_sync1 (.clk(clk_ref), .rst_n, .d(repeats[1]), .q(repeats_ref[1]));

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      repeats_last <= 2'b00;
      slip         <= 1'b0;
    end else begin
      repeats_last <= repeats_ref;
      slip         <= repeats_ref != repeats_last;
    end

  // ==========================================================================================================
  // Return to the REF domain
  // ==========================================================================================================
  logic                       echo;
  logic                       pending;
  logic                       base_valid;
  logic [WIDTH-1:0]           base;
  logic [$clog2(TIMEOUT+1)-1:0] timer;

  sync2 echo_sync (.clk(clk_ref), .rst_n, .d(marker_seen), .q(echo));

  assign busy = pending;

  // The snapshot is loaded on the same fb edge that moves marker_seen, and it holds until the next boundary,
  // so it is static for at least a REF cycle when the echo arrives and is read without its own synchroniser.
  // An echo that never comes (fb stopped) times out, and the next interval only sets the base.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      pending    <= 1'b0;
      done       <= 1'b0;
      good       <= 1'b0;
      count      <= '0;
      base       <= '0;
      base_valid <= 1'b0;
      timer      <= '0;
    end else begin
      done <= 1'b0;
      if (boundary) begin
        pending <= 1'b1;
        timer   <= '0;
      end else if (pending && echo == request) begin
        pending    <= 1'b0;
        done       <= 1'b1;
        good       <= base_valid;
        count      <= snapshot - base;
        base       <= snapshot;
        base_valid <= 1'b1;
      end else if (pending && timer == TIMEOUT[$bits(timer)-1:0]) begin
        pending    <= 1'b0;
        done       <= 1'b1;
        good       <= 1'b0;
        count      <= '0;
        base_valid <= 1'b0;
      end else if (pending) begin
        timer <= timer + 1'b1;
      end
    end

endmodule

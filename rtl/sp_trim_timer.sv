// Counts whole TCLK periods from a rising START to a rising TRIP of the trim replica.
module sp_trim_timer (
    input  logic       tclk,
    input  logic       trst_n,
    input  logic       start,
    input  logic       trip,
    output logic [9:0] count,
    output logic       done
);

    localparam logic [9:0] COUNT_MAX = 10'd1023;

    // SYNCHRONISERS
    // START and TRIP take the same two stages and the same edge detector, so both
    // ends of the count carry the same latency. Both reset to ones, so that a level
    // still high when TRST_N is released is not taken for a new edge.
    logic [2:0] start_sync;
    logic [2:0] trip_sync;
    logic       counting;

    always_ff @(posedge tclk or negedge trst_n) begin
        if (!trst_n) begin
            start_sync <= '1;
            trip_sync  <= '1;
        end else begin
            start_sync <= {start_sync[1:0], start};
            trip_sync  <= {trip_sync[1:0], trip};
        end
    end

    wire start_edge = start_sync[1] & ~start_sync[2];
    wire trip_edge  = trip_sync[1] & ~trip_sync[2];

    // COUNTER
    // A new START restarts the count at any time. A TRIP that is high before START
    // gives no edge, so the count runs to COUNT_MAX and DONE marks it saturated.
    always_ff @(posedge tclk or negedge trst_n) begin
        if (!trst_n) begin
            count    <= '0;
            counting <= 1'b0;
            done     <= 1'b0;
        end else if (start_edge) begin
            count    <= '0;
            counting <= 1'b1;
            done     <= 1'b0;
        end else if (counting) begin
            if (count == COUNT_MAX) begin
                counting <= 1'b0;
                done     <= 1'b1;
            end else begin
                count <= count + 10'd1;
                if (trip_edge) begin
                    counting <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule

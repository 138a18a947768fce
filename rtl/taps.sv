module taps (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       D,
    output logic       DOUT,
    output logic [3:0] TAP,
    output logic [3:0] TAPB
);

    logic [7:0] q;
    logic [3:0] q_bar;

    // complements are registered beside their taps so both ends of a unit move on one edge
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            q     <= 8'b0;
            q_bar <= 4'b1111;
        end else begin
            q     <= {q[6:0], D};
            q_bar <= ~{q[6], q[4], q[2], q[0]};
        end
    end

    assign DOUT = q[0];
    assign TAP  = {q[7], q[5], q[3], q[1]};
    assign TAPB = q_bar;

endmodule

`timescale 1ns / 1ps

module decode_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic rx,
    output logic card_present,
    output logic data,
    output logic strobe
);

    // An adc_bridge output is unknown while its analog input is inside the bridge's band. The
    // inputs are resolved to 0 there, because a clock passing through X makes two rising edges
    // and an RX edge sampled as X is lost in the synchroniser.
    logic clk_resolved;
    logic rst_n_resolved;
    logic rx_resolved;

    assign clk_resolved   = clk === 1'b1;
    assign rst_n_resolved = rst_n === 1'b1;
    assign rx_resolved    = rx === 1'b1;

    f2f_decoder decoder (
        .clk(clk_resolved),
        .rst_n(rst_n_resolved),
        .rx(rx_resolved),
        .card_present(card_present),
        .data(data),
        .strobe(strobe)
    );

    // LOG

    integer log_file;
    logic   card_logged;

    initial begin
        log_file = $fopen("strobes.txt", "w");
        card_logged = 1'b0;
    end

    // Outputs are logged on the clock edge that samples them.
    always @(posedge clk_resolved) begin
        if (strobe === 1'b1) begin
            $fdisplay(log_file, "%0d %0d", $time, data);
            $fflush(log_file);
        end
        if ((card_present === 1'b0 || card_present === 1'b1) && card_present !== card_logged) begin
            $fdisplay(log_file, "%0d card %0d", $time, card_present);
            $fflush(log_file);
            card_logged <= card_present;
        end
    end

endmodule

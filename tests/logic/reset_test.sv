// Reset with the clocks held stopped: interpolator preset and unknown outputs.
module reset_test;

    logic        clk_1g5 = 1'b0;
    logic        rst_n;
    logic [3:0]  d_even = '0, d_odd = '0, e_even = '0, e_odd = '0;
    logic [5:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [1:0]  ctle;
    logic [3:0]  dly;
    logic [4:0]  tap;
    logic [6:0]  thde, thdo, thee, theo;
    logic [3:0]  dsela, dselb, esela, eselb;
    logic [7:0]  dwb, ewb;
    logic        clk_word;
    logic [15:0] word;
    logic [15:0] reg_rdata;
    logic        locked, trained;

    rx_logic dut (.*);

    logic [121:0] outputs;
    int unknown, wrong;

    assign outputs = {ctle, dly, tap, thde, thdo, thee, theo, dsela, dselb, esela, eselb,
                      dwb, ewb, clk_word, word, reg_rdata, locked, trained};

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #10;
        unknown = 0;
        foreach (outputs[k])
            if ($isunknown(outputs[k])) unknown++;
        wrong = 0;
        // data code 0: pair 0, phases 0 and 1, no cell on B
        if ({dsela, dselb, dwb} !== {4'b0001, 4'b0001, 8'h00}) wrong++;
        // edge code 16: pair 2, phases 2 and 3, no cell on B
        if ({esela, eselb, ewb} !== {4'b0010, 4'b0010, 8'h00}) wrong++;
        if ({ctle, dly, tap} !== {2'd2, 4'b0011, 5'd0}) wrong++;
        if ({thde, thdo, thee, theo} !== '0) wrong++;
        if ({locked, trained} !== 2'b00) wrong++;
        $display("reset_unknown_outputs = %0d", unknown);
        $display("reset_preset_errors = %0d", wrong);
        $finish;
    end

endmodule

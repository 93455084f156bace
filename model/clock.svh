    // clock of a bench, PERIOD_NS from the bench, rising edges at 10k + 3 ns
    initial begin
        #3.0;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

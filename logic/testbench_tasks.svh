// tasks that the trim logic's testbenches share, included inside a module that declares
// int failures, logic clk, start and busy, and START_LATENCY_MAX

task automatic fail(input string name, input string message);
    failures++;
    $display("FAIL %s: %s", name, message);
endtask

// raise start between clock edges
task automatic raise_start;
    @(negedge clk);
    #13 start = 1'b1;
endtask

task automatic drop_start;
    @(negedge clk);
    #29 start = 1'b0;
endtask

// wait up to START_LATENCY_MAX clock cycles for busy, and fail the case without it
task automatic wait_for_busy(input string name, output bit started);
    int cycles = 0;
    while (!busy && cycles <= START_LATENCY_MAX) begin
        @(posedge clk);
        #1 cycles++;
    end
    started = busy;
    if (!started)
        fail(name, $sformatf("busy not asserted within %0d cycles of start", START_LATENCY_MAX));
endtask

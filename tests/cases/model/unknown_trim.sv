// ----------------------------------------------------------------------------
// unknown_trim.sv   Model output outside its conditions
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module unknown_trim;

    real avdd = 3.3, ibias = 10.0e-6, i_iout;
    logic [4:0] trim = 5'b1x000;

    cirque_excite u_model (
        .avdd(avdd), .avss(0.0), .vin(1.65), .vref(1.65), .ibias(ibias),
        .trim(trim), .v_iout(1.65), .i_iout(i_iout));

    initial begin
        #10;
        $display("unknown_trim_nan = %0d", i_iout != i_iout);
        trim = 5'b10000;
        #10;
        $display("known_trim_nan = %0d", i_iout != i_iout);
        avdd = 2.5;
        #10;
        $display("low_supply_nan = %0d", i_iout != i_iout);
        avdd = 3.3;
        ibias = 0.0;
        #10;
        $display("no_bias_nan = %0d", i_iout != i_iout);
        $finish;
    end

endmodule

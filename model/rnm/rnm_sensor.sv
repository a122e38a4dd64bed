// Static-phase sensor: averaged DN minus UP against a tap, decided on the ref rising edge.
`timescale 1ns / 1fs

module rnm_sensor #(
    parameter real PERIOD_NS   = 10.0,
    parameter real TAU1_NS     = 300.0,   // slower averager pole of the transistor sensor
    parameter real TAU2_NS     = 100.0,
    parameter real LATENCY_NS  = 0.6      // latch decision to trip
) (
    input  logic       ref_clk,
    input  logic       up,
    input  logic       dn,
    input  logic [1:0] tap,
    output logic       trip,
    output real        phase_deg       // averaged DN - UP as a phase
);

    real trip_search, trip_low, trip_high;
    real dn_rose, up_rose;
    real on_time;            // DN minus UP time of the pulses finished this cycle (ns)
    real stage1;

    initial begin
        trip_search = rnm_param::get("sensor_trip_search_deg");
        trip_low    = rnm_param::get("sensor_trip_low_deg");
        trip_high   = rnm_param::get("sensor_trip_high_deg");
        on_time   = 0.0;
        stage1    = 0.0;
        phase_deg = 0.0;
        trip      = 1'b0;
    end

    always @(posedge dn) dn_rose = $realtime;
    always @(negedge dn) on_time += $realtime - dn_rose;
    always @(posedge up) up_rose = $realtime;
    always @(negedge up) on_time -= $realtime - up_rose;

    // AVERAGER AND LATCH
    // Taps 00 and 11 both select the search threshold, as in the transistor sensor.
    always @(posedge ref_clk) begin
        real threshold;
        stage1    += (360.0 * on_time / PERIOD_NS - stage1) * (1.0 - $exp(-PERIOD_NS / TAU1_NS));
        phase_deg += (stage1 - phase_deg) * (1.0 - $exp(-PERIOD_NS / TAU2_NS));
        on_time = 0.0;
        case (tap)
            2'b01:   threshold = trip_low;
            2'b10:   threshold = trip_high;
            default: threshold = trip_search;
        endcase
        trip <= #(LATENCY_NS) (phase_deg > threshold);
    end

endmodule

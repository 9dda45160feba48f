`include "constants.vams"
`include "disciplines.vams"

module natrail_model(vin, vss, pgnd, vout, sw, vref, iref, en, range, trim0, trim1, trim2, trim3);
inout vin, vss, pgnd, vout, sw, vref, iref, en, range, trim0, trim1, trim2, trim3;
electrical vin, vss, pgnd, vout, sw, vref, iref, en, range, trim0, trim1, trim2, trim3;

// Every state below is an internal node whose voltage is the state itself, settling as
// time * d(state)/dt = target - state. Currents in the sensing chain are carried in uA.
electrical chain1, chain2, chain3, chain4, chain5;
electrical amplified, drive, sensed, average, state, driven, zero, blank, held, closed;

// linear stage
(* type="instance" *) parameter real divider_gain = 1.1/0.6 from (0:inf);   // vout over vref at code 8
(* type="instance" *) parameter real trim_step = 0.005 from [0:0.05);       // share of vout a code
(* type="instance" *) parameter real loop_gain = 1000 from (0:inf);         // linear loop's dc gain
(* type="instance" *) parameter real pole1 = 22e3 from (0:inf);             // dominant pole, crossover about 22 MHz
(* type="instance" *) parameter real pole2 = 100e6 from (0:inf);            // second pole, 59 degrees with 20 pF outside
(* type="instance" *) parameter real gm_out = 11e-3 from (0:inf);           // output stage at the window's mean current
(* type="instance" *) parameter real source_limit = 30e-3 from (0:inf);
(* type="instance" *) parameter real sink_limit = 30e-3 from (0:inf);
(* type="instance" *) parameter real limit_width = 1e-6 from (0:inf);       // rounding of the limits
(* type="instance" *) parameter real quiescent = 1.06e-3 from [0:inf);      // idle input current less the divider's
(* type="instance" *) parameter real c_out = 10e-12 from [0:inf);           // natrail_cout
(* type="instance" *) parameter real divider_resistance = 100e3 from (0:inf);
(* type="instance" *) parameter real hold_time = 0.5e-6 from (0:inf);       // bias off 0.35 us after the latch

// sensing chain and comparator
(* type="instance" *) parameter real ratio = 200 from (0:inf);              // primary over replica
(* type="instance" *) parameter real trip_high0 = 2e-3 from (0:inf);        // in linear-stage current
(* type="instance" *) parameter real trip_low0 = 0.5e-3 from (0:inf);
(* type="instance" *) parameter real trip_high1 = 1e-3 from (0:inf);
(* type="instance" *) parameter real trip_low1 = 0.25e-3 from (0:inf);
(* type="instance" *) parameter real delay_up0 = 64e-9 from (0:inf);        // delay bench, extracted core
(* type="instance" *) parameter real delay_down0 = 55e-9 from (0:inf);
(* type="instance" *) parameter real delay_up1 = 79e-9 from (0:inf);
(* type="instance" *) parameter real delay_down1 = 70e-9 from (0:inf);
(* type="instance" *) parameter integer stages = 6 from [1:6];           // equal lags in the chain
(* type="instance" *) parameter real tau0 = 36e-9 from [0:inf);             // feed-forward lead
(* type="instance" *) parameter real tau1 = 15e-9 from [0:inf);
(* type="instance" *) parameter real block0 = 0.85e-6 from (0:inf);         // 131 kohm into 6.5 pF
(* type="instance" *) parameter real block1 = 2e-6 from (0:inf);            // 313 kohm into 6.5 pF
(* type="instance" *) parameter real inductance = 47e-6 from (0:inf);
(* type="instance" *) parameter real decide_time = 0.2e-9 from (0:inf);    // well inside driver_time
(* type="instance" *) parameter real decide_width = 0.1e-6 from (0:inf);    // in sensed current
(* type="instance" *) parameter real iref_resistance = 147e3 from (0:inf);  // iref pin at 0.74 V
(* type="instance" *) parameter real iref_nominal = 5e-6 from (0:inf);

// switches and zero-current detector
(* type="instance" *) parameter real driver_time = 2e-9 from (0:inf);
(* type="instance" *) parameter real ron_p = 1.47 from (0:inf);
(* type="instance" *) parameter real ron_n = 1.83 from (0:inf);
(* type="instance" *) parameter real rdamp = 3.8e3 from (0:inf);
(* type="instance" *) parameter real close_level = 1.0 from (0:inf);        // sw near vout closes the damping
(* type="instance" *) parameter real c_sw = 1.4e-12 from [0:inf);           // switch node less its pad
(* type="instance" *) parameter real diode_is = 1.8e-8 from (0:inf);        // fit from 1 to 3 mA
(* type="instance" *) parameter real diode_n = 1.95 from (0:inf);
(* type="instance" *) parameter real izcd = 2e-3 from (0:inf);
(* type="instance" *) parameter real zcd_width = 0.1e-3 from (0:inf);
(* type="instance" *) parameter real blank_time = 3e-9 from (0:inf);
(* type="instance" *) parameter real substrate = 500 from (0:inf);          // pgnd to vss through the substrate
(* type="instance" *) parameter real logic_width = 0.05 from (0:inf);

analog function real settle;
    input x;
    real x;
    settle = 0.5*(1 + tanh(x));
endfunction

// smooth maximum of x and bottom
analog function real larger;
    input x, bottom, width;
    real x, bottom, width;
    larger = 0.5*(x + bottom + sqrt((x - bottom)*(x - bottom) + width*width));
endfunction

real supply, enable, selected, code, scale;
real set_point, error, linear, source, sink, hold, active;
real trip_high, trip_low, delay_up, delay_down, delay, tau, block;
real request, high_side, low_side, damp, pmos_on, forward, decision, threshold;
integer starting;
real body_n, body_p, freewheel, detect, armed, close;

analog begin
    supply = V(vin, vss);

    // logic inputs
    enable = settle((V(en, vss) - 0.5*supply)/logic_width);
    selected = settle((V(range, vss) - 0.5*supply)/logic_width);
    code = settle((V(trim0, vss) - 0.5*supply)/logic_width)
         + 2*settle((V(trim1, vss) - 0.5*supply)/logic_width)
         + 4*settle((V(trim2, vss) - 0.5*supply)/logic_width)
         + 8*settle((V(trim3, vss) - 0.5*supply)/logic_width);

    // range parameters
    trip_high = (1 - selected)*trip_high0 + selected*trip_high1;
    trip_low = (1 - selected)*trip_low0 + selected*trip_low1;
    delay_up = (1 - selected)*delay_up0 + selected*delay_up1;
    delay_down = (1 - selected)*delay_down0 + selected*delay_down1;
    tau = (1 - selected)*tau0 + selected*tau1;
    block = (1 - selected)*block0 + selected*block1;

    // bias
    I(iref, vss) <+ V(iref, vss)/iref_resistance;
    scale = V(iref, vss)/(iref_resistance*iref_nominal);

    // driver
    // The switches and pmos_on follow the comparator through the driver's own lag. Were they to
    // follow its state at once, the feed-forward would hold the comparator halfway, with the PMOS
    // partly on.
    request = V(state)*enable;
    I(driven) <+ V(driven) - request;
    I(driven) <+ ddt(driver_time*V(driven));

    // power switches
    // The PMOS conducts above 0.6 of the drive and the NMOS below 0.4, so they never overlap.
    high_side = settle(20*(V(driven) - 0.6));
    low_side = settle(20*(0.4 - V(driven)))*settle(20*(0.5 - V(zero)));
    damp = settle(20*(V(closed) - 0.5));
    I(vin, sw) <+ high_side*V(vin, sw)/ron_p;
    I(sw, pgnd) <+ low_side*V(sw, pgnd)/ron_n;
    I(sw, vout) <+ damp*V(sw, vout)/rdamp;
    I(sw, pgnd) <+ ddt(c_sw*V(sw, pgnd));
    I(pgnd, vss) <+ V(pgnd, vss)/substrate;

    // body diodes
    body_n = diode_is*(limexp(V(pgnd, sw)/(diode_n*$vt)) - 1);
    body_p = diode_is*(limexp(V(sw, vin)/(diode_n*$vt)) - 1);
    I(pgnd, sw) <+ body_n;
    I(sw, vin) <+ body_p;

    // shutdown hold
    // After en falls the linear stage stays on until the detector has latched and a while after,
    // so that the inductor's last current runs into a held vout. It comes on again at once.
    hold = enable + (1 - enable)*settle(20*(0.5 - V(zero)));
    I(held) <+ (V(held) - hold)*1e-9/(decide_time + (hold_time - decide_time)*settle(20*(V(held) - hold)));
    I(held) <+ ddt(1e-9*V(held));
    active = settle(20*(V(held) - 0.5));

    // linear stage
    set_point = V(vref, vss)*divider_gain/(1 - trim_step*(code - 8));
    error = set_point - V(vout, vss);
    I(amplified) <+ V(amplified) - active*loop_gain*error;
    I(amplified) <+ ddt(V(amplified)/(`M_TWO_PI*pole1));
    I(drive) <+ V(drive) - V(amplified);
    I(drive) <+ ddt(V(drive)/(`M_TWO_PI*pole2));
    linear = gm_out*(V(drive) + error);
    linear = active*(larger(-larger(-linear, -source_limit, limit_width), -sink_limit, limit_width));
    source = larger(linear, 0, limit_width);
    sink = source - linear;
    I(vin, vout) <+ source;
    I(vout, vss) <+ sink;
    I(vin, vss) <+ active*quiescent;
    I(vout, vss) <+ V(vout, vss)/divider_resistance;
    I(vout, vss) <+ ddt(c_out*V(vout, vss));

    // sensing chain
    // The delay of each edge is split over equal lags in series. Links beyond the number of
    // stages have no capacitance and pass their input on.
    delay = delay_up + (delay_down - delay_up)*V(state);
    I(chain1) <+ (V(chain1) - 1e6*linear/ratio)*1e-9*stages/delay;
    I(chain1) <+ ddt((stages >= 6)*1e-9*V(chain1));
    I(chain2) <+ (V(chain2) - V(chain1))*1e-9*stages/delay;
    I(chain2) <+ ddt((stages >= 5)*1e-9*V(chain2));
    I(chain3) <+ (V(chain3) - V(chain2))*1e-9*stages/delay;
    I(chain3) <+ ddt((stages >= 4)*1e-9*V(chain3));
    I(chain4) <+ (V(chain4) - V(chain3))*1e-9*stages/delay;
    I(chain4) <+ ddt((stages >= 3)*1e-9*V(chain4));
    I(chain5) <+ (V(chain5) - V(chain4))*1e-9*stages/delay;
    I(chain5) <+ ddt((stages >= 2)*1e-9*V(chain5));
    I(sensed) <+ (V(sensed) - V(chain5))*1e-9*stages/delay;
    I(sensed) <+ ddt(1e-9*V(sensed));

    // delay feed-forward
    // pmos_on less its mean is the inductor's voltage, so tau times it over L is the linear
    // current's fall ahead of time, taken from the sensed current.
    pmos_on = supply*high_side;
    I(average) <+ (V(average) - pmos_on)*1e-9/block;
    I(average) <+ ddt(1e-9*V(average));
    forward = 1e6*tau*(pmos_on - V(average))/(inductance*ratio);

    // zero-current detector
    // The detector is blanked for a few ns after the NMOS turns on, while sw falls.
    I(blank) <+ V(blank) - low_side;
    I(blank) <+ ddt(blank_time*V(blank));
    freewheel = low_side*V(pgnd, sw)/ron_n + body_n;
    detect = settle(20*(0.4 - V(driven)))
           * settle(6*(settle(20*(V(blank) - 0.5))*settle((izcd - freewheel)/zcd_width) + V(zero) - 0.5));

    // damping latch
    // The damping switch is armed once both switches rest after the detector has latched, and
    // closes only when sw has risen near vout, where it carries almost no current.
    armed = settle(20*(V(zero) - 0.5))*settle(20*(0.4 - V(driven)));
    close = armed*settle(6*(settle((V(sw, vss) - close_level)/logic_width) + V(closed) - 0.5));

    // comparator
    decision = V(sensed) - forward;
    threshold = 1e6*scale*(trip_high - (trip_high - trip_low)*V(state))/ratio;

    // The operating point starts the comparator low and the detector and damping latched, as the
    // whole-circuit benches start the transistors, since either state would solve it. ngspice does
    // not flag the transient's own operating point as static, so zero time counts as well.
    // analysis() is read into an integer first, since OpenVAF fails on it inside the condition.
    starting = analysis("static") || $abstime <= 0;
    if (starting) begin
        I(state) <+ V(state);
        I(zero) <+ V(zero) - 1;
        I(closed) <+ V(closed) - 1;
    end else begin
        I(state) <+ V(state) - settle((decision - threshold)/(1e6*decide_width));
        I(zero) <+ V(zero) - detect;
        I(closed) <+ V(closed) - close;
    end
    I(state) <+ ddt(decide_time*V(state));
    I(zero) <+ ddt(decide_time*V(zero));
    I(closed) <+ ddt(decide_time*V(closed));
end
endmodule

# Written by `kealdosizer characterise --spec PATH` from the committed table named under extends, whose SHA-256 it records. The points marked added_for_spec come from the delay bench alone at every bias of both bounds. Do not edit.
extends:
  path: tables/ct_comparator.yaml
  sha256: "c07d6bb198251e4c0ec210e954913c754a24567a3b650279559bba6401ba4f73"
biases:
  low: [1.25e-07, 1.875e-07, 2.5e-07, 3.75e-07]
  high: [5.625e-08, 8.4375e-08, 1.125e-07, 1.6875e-07]
cycle:
  - bound: low
    bias_a: 1.25e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 4.727e-06
  - bound: low
    bias_a: 1.875e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 6.758e-06
  - bound: low
    bias_a: 2.5e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 8.794e-06
  - bound: low
    bias_a: 3.75e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 1.289e-05
  - bound: high
    bias_a: 5.625e-08
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 2.203e-06
  - bound: high
    bias_a: 8.4375e-08
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 3.05e-06
  - bound: high
    bias_a: 1.125e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 3.891e-06
  - bound: high
    bias_a: 1.6875e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    average_current_a: 5.558e-06
threshold:
  - bound: low
    bench: step
    bias_a: 2.5e-07
    process: ss
    temperature_c: -40
    vin_v: 1.2
    shift_v: 4.881e-06
  - bound: low
    bench: step
    bias_a: 2.5e-07
    process: ss
    temperature_c: -40
    vin_v: 1.8
    shift_v: 2.845e-06
  - bound: low
    bench: hold
    bias_a: 2.5e-07
    process: ff
    temperature_c: 125
    vin_v: 1.2
    shift_v: 3.534e-05
  - bound: low
    bench: hold
    bias_a: 2.5e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    shift_v: 0.000246
  - bound: low
    bench: step
    bias_a: 2.5e-07
    process: ff
    temperature_c: 125
    vin_v: 1.2
    shift_v: 1.035e-05
  - bound: low
    bench: step
    bias_a: 2.5e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    shift_v: 0.0001127
  - bound: high
    bench: step
    bias_a: 1.125e-07
    process: ss
    temperature_c: -40
    vin_v: 1.2
    shift_v: -4.015e-06
  - bound: high
    bench: step
    bias_a: 1.125e-07
    process: ss
    temperature_c: -40
    vin_v: 1.8
    shift_v: -1.511e-06
  - bound: high
    bench: hold
    bias_a: 1.125e-07
    process: ff
    temperature_c: 125
    vin_v: 1.2
    shift_v: 0.0001991
  - bound: high
    bench: hold
    bias_a: 1.125e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    shift_v: 0.0002199
  - bound: high
    bench: step
    bias_a: 1.125e-07
    process: ff
    temperature_c: 125
    vin_v: 1.2
    shift_v: 9.214e-05
  - bound: high
    bench: step
    bias_a: 1.125e-07
    process: ff
    temperature_c: 125
    vin_v: 1.8
    shift_v: 0.0001068
points:
  - bound: low
    bias_a: 1.25e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 3.283e-06
    falling_s_at_5_mv_per_ns: 2.432e-09
    rising_s_at_5_mv_per_ns: 1.784e-09
    falling_s_at_20_mv_per_ns: 1.414e-09
    rising_s_at_20_mv_per_ns: 1.894e-09
    falling_s_at_50_mv_per_ns: 1.064e-09
    rising_s_at_50_mv_per_ns: 1.882e-09
  - bound: low
    bias_a: 1.875e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 4.941e-06
    falling_s_at_5_mv_per_ns: 2.202e-09
    rising_s_at_5_mv_per_ns: 1.299e-09
    falling_s_at_20_mv_per_ns: 1.264e-09
    rising_s_at_20_mv_per_ns: 1.37e-09
    falling_s_at_50_mv_per_ns: 9.57e-10
    rising_s_at_50_mv_per_ns: 1.364e-09
  - bound: low
    bias_a: 2.5e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 6.61e-06
    falling_s_at_5_mv_per_ns: 2.083e-09
    rising_s_at_5_mv_per_ns: 1.045e-09
    falling_s_at_20_mv_per_ns: 1.182e-09
    rising_s_at_20_mv_per_ns: 1.11e-09
    falling_s_at_50_mv_per_ns: 8.98e-10
    rising_s_at_50_mv_per_ns: 1.096e-09
  - bound: low
    bias_a: 3.75e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 9.954e-06
    falling_s_at_5_mv_per_ns: 1.981e-09
    rising_s_at_5_mv_per_ns: 7.627e-10
    falling_s_at_20_mv_per_ns: 1.099e-09
    rising_s_at_20_mv_per_ns: 8.506e-10
    falling_s_at_50_mv_per_ns: 8.375e-10
    rising_s_at_50_mv_per_ns: 8.238e-10
  - bound: low
    bias_a: 1.25e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.543e-06
    falling_s_at_5_mv_per_ns: 1.836e-09
    rising_s_at_5_mv_per_ns: 2.212e-09
    falling_s_at_20_mv_per_ns: 1.221e-09
    rising_s_at_20_mv_per_ns: 2.27e-09
    falling_s_at_50_mv_per_ns: 9.341e-10
    rising_s_at_50_mv_per_ns: 2.238e-09
  - bound: low
    bias_a: 1.875e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 5.291e-06
    falling_s_at_5_mv_per_ns: 1.588e-09
    rising_s_at_5_mv_per_ns: 1.628e-09
    falling_s_at_20_mv_per_ns: 1.076e-09
    rising_s_at_20_mv_per_ns: 1.63e-09
    falling_s_at_50_mv_per_ns: 8.334e-10
    rising_s_at_50_mv_per_ns: 1.618e-09
  - bound: low
    bias_a: 2.5e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 7.042e-06
    falling_s_at_5_mv_per_ns: 1.452e-09
    rising_s_at_5_mv_per_ns: 1.324e-09
    falling_s_at_20_mv_per_ns: 9.944e-10
    rising_s_at_20_mv_per_ns: 1.314e-09
    falling_s_at_50_mv_per_ns: 7.758e-10
    rising_s_at_50_mv_per_ns: 1.3e-09
  - bound: low
    bias_a: 3.75e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.056e-05
    falling_s_at_5_mv_per_ns: 1.306e-09
    rising_s_at_5_mv_per_ns: 9.971e-10
    falling_s_at_20_mv_per_ns: 9.016e-10
    rising_s_at_20_mv_per_ns: 1.004e-09
    falling_s_at_50_mv_per_ns: 7.105e-10
    rising_s_at_50_mv_per_ns: 9.781e-10
  - bound: low
    bias_a: 1.25e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 3.559e-06
    falling_s_at_5_mv_per_ns: 2.091e-09
    rising_s_at_5_mv_per_ns: 2.336e-09
    falling_s_at_20_mv_per_ns: 1.401e-09
    rising_s_at_20_mv_per_ns: 2.22e-09
    falling_s_at_50_mv_per_ns: 1.077e-09
    rising_s_at_50_mv_per_ns: 2.134e-09
  - bound: low
    bias_a: 1.875e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 5.305e-06
    falling_s_at_5_mv_per_ns: 1.821e-09
    rising_s_at_5_mv_per_ns: 1.721e-09
    falling_s_at_20_mv_per_ns: 1.221e-09
    rising_s_at_20_mv_per_ns: 1.619e-09
    falling_s_at_50_mv_per_ns: 9.473e-10
    rising_s_at_50_mv_per_ns: 1.552e-09
  - bound: low
    bias_a: 2.5e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 7.058e-06
    falling_s_at_5_mv_per_ns: 1.684e-09
    rising_s_at_5_mv_per_ns: 1.385e-09
    falling_s_at_20_mv_per_ns: 1.123e-09
    rising_s_at_20_mv_per_ns: 1.315e-09
    falling_s_at_50_mv_per_ns: 8.752e-10
    rising_s_at_50_mv_per_ns: 1.249e-09
  - bound: low
    bias_a: 3.75e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.056e-05
    falling_s_at_5_mv_per_ns: 1.559e-09
    rising_s_at_5_mv_per_ns: 1.004e-09
    falling_s_at_20_mv_per_ns: 1.021e-09
    rising_s_at_20_mv_per_ns: 1.004e-09
    falling_s_at_50_mv_per_ns: 7.979e-10
    rising_s_at_50_mv_per_ns: 9.379e-10
  - bound: low
    bias_a: 1.25e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 3.765e-06
    falling_s_at_5_mv_per_ns: 1.85e-09
    rising_s_at_5_mv_per_ns: 2.944e-09
    falling_s_at_20_mv_per_ns: 1.267e-09
    rising_s_at_20_mv_per_ns: 2.758e-09
    falling_s_at_50_mv_per_ns: 9.659e-10
    rising_s_at_50_mv_per_ns: 2.676e-09
  - bound: low
    bias_a: 1.875e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 5.563e-06
    falling_s_at_5_mv_per_ns: 1.541e-09
    rising_s_at_5_mv_per_ns: 2.165e-09
    falling_s_at_20_mv_per_ns: 1.083e-09
    rising_s_at_20_mv_per_ns: 1.946e-09
    falling_s_at_50_mv_per_ns: 8.381e-10
    rising_s_at_50_mv_per_ns: 1.889e-09
  - bound: low
    bias_a: 2.5e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 7.365e-06
    falling_s_at_5_mv_per_ns: 1.367e-09
    rising_s_at_5_mv_per_ns: 1.76e-09
    falling_s_at_20_mv_per_ns: 9.78e-10
    rising_s_at_20_mv_per_ns: 1.542e-09
    falling_s_at_50_mv_per_ns: 7.648e-10
    rising_s_at_50_mv_per_ns: 1.491e-09
  - bound: low
    bias_a: 3.75e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 1.098e-05
    falling_s_at_5_mv_per_ns: 1.185e-09
    rising_s_at_5_mv_per_ns: 1.32e-09
    falling_s_at_20_mv_per_ns: 8.611e-10
    rising_s_at_20_mv_per_ns: 1.144e-09
    falling_s_at_50_mv_per_ns: 6.821e-10
    rising_s_at_50_mv_per_ns: 1.086e-09
  - bound: low
    bias_a: 1.25e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 3.127e-06
    falling_s_at_5_mv_per_ns: 2.958e-09
    rising_s_at_5_mv_per_ns: 1.861e-09
    falling_s_at_20_mv_per_ns: 1.736e-09
    rising_s_at_20_mv_per_ns: 2.095e-09
    falling_s_at_50_mv_per_ns: 1.32e-09
    rising_s_at_50_mv_per_ns: 2.066e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 4.73e-06
    falling_s_at_5_mv_per_ns: 2.704e-09
    rising_s_at_5_mv_per_ns: 1.328e-09
    falling_s_at_20_mv_per_ns: 1.577e-09
    rising_s_at_20_mv_per_ns: 1.522e-09
    falling_s_at_50_mv_per_ns: 1.211e-09
    rising_s_at_50_mv_per_ns: 1.508e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 6.338e-06
    falling_s_at_5_mv_per_ns: 2.578e-09
    rising_s_at_5_mv_per_ns: 1.054e-09
    falling_s_at_20_mv_per_ns: 1.496e-09
    rising_s_at_20_mv_per_ns: 1.236e-09
    falling_s_at_50_mv_per_ns: 1.155e-09
    rising_s_at_50_mv_per_ns: 1.217e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 9.433e-06
    falling_s_at_5_mv_per_ns: 2.508e-09
    rising_s_at_5_mv_per_ns: 7.498e-10
    falling_s_at_20_mv_per_ns: 1.435e-09
    rising_s_at_20_mv_per_ns: 9.504e-10
    falling_s_at_50_mv_per_ns: 1.112e-09
    rising_s_at_50_mv_per_ns: 9.254e-10
  - bound: low
    bias_a: 1.25e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.391e-06
    falling_s_at_5_mv_per_ns: 2.497e-09
    rising_s_at_5_mv_per_ns: 2.34e-09
    falling_s_at_20_mv_per_ns: 1.581e-09
    rising_s_at_20_mv_per_ns: 2.573e-09
    falling_s_at_50_mv_per_ns: 1.198e-09
    rising_s_at_50_mv_per_ns: 2.492e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 5.09e-06
    falling_s_at_5_mv_per_ns: 2.236e-09
    rising_s_at_5_mv_per_ns: 1.717e-09
    falling_s_at_20_mv_per_ns: 1.427e-09
    rising_s_at_20_mv_per_ns: 1.902e-09
    falling_s_at_50_mv_per_ns: 1.091e-09
    rising_s_at_50_mv_per_ns: 1.848e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 6.801e-06
    falling_s_at_5_mv_per_ns: 2.087e-09
    rising_s_at_5_mv_per_ns: 1.404e-09
    falling_s_at_20_mv_per_ns: 1.34e-09
    rising_s_at_20_mv_per_ns: 1.567e-09
    falling_s_at_50_mv_per_ns: 1.029e-09
    rising_s_at_50_mv_per_ns: 1.517e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.025e-05
    falling_s_at_5_mv_per_ns: 1.924e-09
    rising_s_at_5_mv_per_ns: 1.08e-09
    falling_s_at_20_mv_per_ns: 1.243e-09
    rising_s_at_20_mv_per_ns: 1.233e-09
    falling_s_at_50_mv_per_ns: 9.599e-10
    rising_s_at_50_mv_per_ns: 1.176e-09
  - bound: low
    bias_a: 1.25e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 3.435e-06
    falling_s_at_5_mv_per_ns: 2.716e-09
    rising_s_at_5_mv_per_ns: 2.245e-09
    falling_s_at_20_mv_per_ns: 1.698e-09
    rising_s_at_20_mv_per_ns: 2.324e-09
    falling_s_at_50_mv_per_ns: 1.281e-09
    rising_s_at_50_mv_per_ns: 2.238e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 5.14e-06
    falling_s_at_5_mv_per_ns: 2.434e-09
    rising_s_at_5_mv_per_ns: 1.602e-09
    falling_s_at_20_mv_per_ns: 1.508e-09
    rising_s_at_20_mv_per_ns: 1.69e-09
    falling_s_at_50_mv_per_ns: 1.145e-09
    rising_s_at_50_mv_per_ns: 1.632e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 6.85e-06
    falling_s_at_5_mv_per_ns: 2.294e-09
    rising_s_at_5_mv_per_ns: 1.248e-09
    falling_s_at_20_mv_per_ns: 1.406e-09
    rising_s_at_20_mv_per_ns: 1.365e-09
    falling_s_at_50_mv_per_ns: 1.071e-09
    rising_s_at_50_mv_per_ns: 1.313e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.026e-05
    falling_s_at_5_mv_per_ns: 2.18e-09
    rising_s_at_5_mv_per_ns: 8.333e-10
    falling_s_at_20_mv_per_ns: 1.307e-09
    rising_s_at_20_mv_per_ns: 1.026e-09
    falling_s_at_50_mv_per_ns: 9.984e-10
    rising_s_at_50_mv_per_ns: 9.79e-10
  - bound: low
    bias_a: 1.25e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 3.609e-06
    falling_s_at_5_mv_per_ns: 2.479e-09
    rising_s_at_5_mv_per_ns: 2.824e-09
    falling_s_at_20_mv_per_ns: 1.579e-09
    rising_s_at_20_mv_per_ns: 2.908e-09
    falling_s_at_50_mv_per_ns: 1.186e-09
    rising_s_at_50_mv_per_ns: 2.812e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 5.369e-06
    falling_s_at_5_mv_per_ns: 2.161e-09
    rising_s_at_5_mv_per_ns: 2.041e-09
    falling_s_at_20_mv_per_ns: 1.389e-09
    rising_s_at_20_mv_per_ns: 2.09e-09
    falling_s_at_50_mv_per_ns: 1.054e-09
    rising_s_at_50_mv_per_ns: 2.026e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 7.132e-06
    falling_s_at_5_mv_per_ns: 1.984e-09
    rising_s_at_5_mv_per_ns: 1.639e-09
    falling_s_at_20_mv_per_ns: 1.281e-09
    rising_s_at_20_mv_per_ns: 1.678e-09
    falling_s_at_50_mv_per_ns: 9.784e-10
    rising_s_at_50_mv_per_ns: 1.626e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 1.068e-05
    falling_s_at_5_mv_per_ns: 1.807e-09
    rising_s_at_5_mv_per_ns: 1.2e-09
    falling_s_at_20_mv_per_ns: 1.165e-09
    rising_s_at_20_mv_per_ns: 1.265e-09
    falling_s_at_50_mv_per_ns: 8.949e-10
    rising_s_at_50_mv_per_ns: 1.215e-09
  - bound: low
    bias_a: 1.25e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 3.462e-06
    falling_s_at_5_mv_per_ns: 2.026e-09
    rising_s_at_5_mv_per_ns: 1.616e-09
    falling_s_at_20_mv_per_ns: 1.2e-09
    rising_s_at_20_mv_per_ns: 1.624e-09
    falling_s_at_50_mv_per_ns: 8.929e-10
    rising_s_at_50_mv_per_ns: 1.647e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 5.184e-06
    falling_s_at_5_mv_per_ns: 1.834e-09
    rising_s_at_5_mv_per_ns: 1.2e-09
    falling_s_at_20_mv_per_ns: 1.064e-09
    rising_s_at_20_mv_per_ns: 1.174e-09
    falling_s_at_50_mv_per_ns: 7.941e-10
    rising_s_at_50_mv_per_ns: 1.184e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 6.909e-06
    falling_s_at_5_mv_per_ns: 1.74e-09
    rising_s_at_5_mv_per_ns: 9.77e-10
    falling_s_at_20_mv_per_ns: 9.889e-10
    rising_s_at_20_mv_per_ns: 9.537e-10
    falling_s_at_50_mv_per_ns: 7.388e-10
    rising_s_at_50_mv_per_ns: 9.488e-10
  - bound: low
    bias_a: 3.75e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 1.037e-05
    falling_s_at_5_mv_per_ns: 1.671e-09
    rising_s_at_5_mv_per_ns: 7.203e-10
    falling_s_at_20_mv_per_ns: 9.121e-10
    rising_s_at_20_mv_per_ns: 7.332e-10
    falling_s_at_50_mv_per_ns: 6.795e-10
    rising_s_at_50_mv_per_ns: 7.115e-10
  - bound: low
    bias_a: 1.25e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.711e-06
    falling_s_at_5_mv_per_ns: 1.374e-09
    rising_s_at_5_mv_per_ns: 2.076e-09
    falling_s_at_20_mv_per_ns: 9.867e-10
    rising_s_at_20_mv_per_ns: 1.981e-09
    falling_s_at_50_mv_per_ns: 7.621e-10
    rising_s_at_50_mv_per_ns: 1.995e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 5.519e-06
    falling_s_at_5_mv_per_ns: 1.119e-09
    rising_s_at_5_mv_per_ns: 1.554e-09
    falling_s_at_20_mv_per_ns: 8.481e-10
    rising_s_at_20_mv_per_ns: 1.393e-09
    falling_s_at_50_mv_per_ns: 6.675e-10
    rising_s_at_50_mv_per_ns: 1.405e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 7.324e-06
    falling_s_at_5_mv_per_ns: 9.726e-10
    rising_s_at_5_mv_per_ns: 1.282e-09
    falling_s_at_20_mv_per_ns: 7.665e-10
    rising_s_at_20_mv_per_ns: 1.111e-09
    falling_s_at_50_mv_per_ns: 6.123e-10
    rising_s_at_50_mv_per_ns: 1.107e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.094e-05
    falling_s_at_5_mv_per_ns: 8.171e-10
    rising_s_at_5_mv_per_ns: 9.862e-10
    falling_s_at_20_mv_per_ns: 6.715e-10
    rising_s_at_20_mv_per_ns: 8.395e-10
    falling_s_at_50_mv_per_ns: 5.481e-10
    rising_s_at_50_mv_per_ns: 8.121e-10
  - bound: low
    bias_a: 1.25e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 3.816e-06
    falling_s_at_5_mv_per_ns: 1.419e-09
    rising_s_at_5_mv_per_ns: 2.446e-09
    falling_s_at_20_mv_per_ns: 1.128e-09
    rising_s_at_20_mv_per_ns: 2.068e-09
    falling_s_at_50_mv_per_ns: 9.029e-10
    rising_s_at_50_mv_per_ns: 1.987e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 5.606e-06
    falling_s_at_5_mv_per_ns: 1.17e-09
    rising_s_at_5_mv_per_ns: 1.859e-09
    falling_s_at_20_mv_per_ns: 9.615e-10
    rising_s_at_20_mv_per_ns: 1.513e-09
    falling_s_at_50_mv_per_ns: 7.831e-10
    rising_s_at_50_mv_per_ns: 1.433e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 7.404e-06
    falling_s_at_5_mv_per_ns: 1.045e-09
    rising_s_at_5_mv_per_ns: 1.536e-09
    falling_s_at_20_mv_per_ns: 8.696e-10
    rising_s_at_20_mv_per_ns: 1.237e-09
    falling_s_at_50_mv_per_ns: 7.155e-10
    rising_s_at_50_mv_per_ns: 1.15e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.1e-05
    falling_s_at_5_mv_per_ns: 9.36e-10
    rising_s_at_5_mv_per_ns: 1.167e-09
    falling_s_at_20_mv_per_ns: 7.724e-10
    rising_s_at_20_mv_per_ns: 9.54e-10
    falling_s_at_50_mv_per_ns: 6.415e-10
    rising_s_at_50_mv_per_ns: 8.664e-10
  - bound: low
    bias_a: 1.25e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 4.283e-06
    falling_s_at_5_mv_per_ns: 1.135e-09
    rising_s_at_5_mv_per_ns: 3.198e-09
    falling_s_at_20_mv_per_ns: 1.002e-09
    rising_s_at_20_mv_per_ns: 2.617e-09
    falling_s_at_50_mv_per_ns: 7.952e-10
    rising_s_at_50_mv_per_ns: 2.532e-09
  - bound: low
    bias_a: 1.875e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 6.129e-06
    falling_s_at_5_mv_per_ns: 8.29e-10
    rising_s_at_5_mv_per_ns: 2.443e-09
    falling_s_at_20_mv_per_ns: 8.249e-10
    rising_s_at_20_mv_per_ns: 1.839e-09
    falling_s_at_50_mv_per_ns: 6.736e-10
    rising_s_at_50_mv_per_ns: 1.758e-09
  - bound: low
    bias_a: 2.5e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 7.98e-06
    falling_s_at_5_mv_per_ns: 6.602e-10
    rising_s_at_5_mv_per_ns: 2.041e-09
    falling_s_at_20_mv_per_ns: 7.221e-10
    rising_s_at_20_mv_per_ns: 1.46e-09
    falling_s_at_50_mv_per_ns: 6.029e-10
    rising_s_at_50_mv_per_ns: 1.369e-09
  - bound: low
    bias_a: 3.75e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 1.17e-05
    falling_s_at_5_mv_per_ns: 4.891e-10
    rising_s_at_5_mv_per_ns: 1.596e-09
    falling_s_at_20_mv_per_ns: 6.057e-10
    rising_s_at_20_mv_per_ns: 1.087e-09
    falling_s_at_50_mv_per_ns: 5.218e-10
    rising_s_at_50_mv_per_ns: 9.792e-10
  - bound: high
    bias_a: 5.625e-08
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 1.461e-06
    falling_s_at_5_mv_per_ns: 3.367e-09
    rising_s_at_5_mv_per_ns: 8.667e-09
    falling_s_at_20_mv_per_ns: 2.079e-09
    rising_s_at_20_mv_per_ns: 8.543e-09
    falling_s_at_50_mv_per_ns: 1.513e-09
    rising_s_at_50_mv_per_ns: 8.299e-09
  - bound: high
    bias_a: 8.4375e-08
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 2.179e-06
    falling_s_at_5_mv_per_ns: 2.789e-09
    rising_s_at_5_mv_per_ns: 5.947e-09
    falling_s_at_20_mv_per_ns: 1.737e-09
    rising_s_at_20_mv_per_ns: 5.935e-09
    falling_s_at_50_mv_per_ns: 1.289e-09
    rising_s_at_50_mv_per_ns: 5.774e-09
  - bound: high
    bias_a: 1.125e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 2.888e-06
    falling_s_at_5_mv_per_ns: 2.45e-09
    rising_s_at_5_mv_per_ns: 4.613e-09
    falling_s_at_20_mv_per_ns: 1.538e-09
    rising_s_at_20_mv_per_ns: 4.602e-09
    falling_s_at_50_mv_per_ns: 1.155e-09
    rising_s_at_50_mv_per_ns: 4.48e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 4.285e-06
    falling_s_at_5_mv_per_ns: 2.049e-09
    rising_s_at_5_mv_per_ns: 3.327e-09
    falling_s_at_20_mv_per_ns: 1.307e-09
    rising_s_at_20_mv_per_ns: 3.234e-09
    falling_s_at_50_mv_per_ns: 9.98e-10
    rising_s_at_50_mv_per_ns: 3.153e-09
  - bound: high
    bias_a: 5.625e-08
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.622e-06
    falling_s_at_5_mv_per_ns: 2.81e-09
    rising_s_at_5_mv_per_ns: 1.169e-08
    falling_s_at_20_mv_per_ns: 1.843e-09
    rising_s_at_20_mv_per_ns: 1.147e-08
    falling_s_at_50_mv_per_ns: 1.357e-09
    rising_s_at_50_mv_per_ns: 1.122e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 2.407e-06
    falling_s_at_5_mv_per_ns: 2.261e-09
    rising_s_at_5_mv_per_ns: 7.892e-09
    falling_s_at_20_mv_per_ns: 1.53e-09
    rising_s_at_20_mv_per_ns: 7.792e-09
    falling_s_at_50_mv_per_ns: 1.149e-09
    rising_s_at_50_mv_per_ns: 7.627e-09
  - bound: high
    bias_a: 1.125e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.181e-06
    falling_s_at_5_mv_per_ns: 1.933e-09
    rising_s_at_5_mv_per_ns: 6.034e-09
    falling_s_at_20_mv_per_ns: 1.346e-09
    rising_s_at_20_mv_per_ns: 5.949e-09
    falling_s_at_50_mv_per_ns: 1.025e-09
    rising_s_at_50_mv_per_ns: 5.825e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: tt_cold
    process: tt
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 4.703e-06
    falling_s_at_5_mv_per_ns: 1.537e-09
    rising_s_at_5_mv_per_ns: 4.244e-09
    falling_s_at_20_mv_per_ns: 1.132e-09
    rising_s_at_20_mv_per_ns: 4.105e-09
    falling_s_at_50_mv_per_ns: 8.789e-10
    rising_s_at_50_mv_per_ns: 4.018e-09
  - bound: high
    bias_a: 5.625e-08
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.542e-06
    falling_s_at_5_mv_per_ns: 3.225e-09
    rising_s_at_5_mv_per_ns: 1.078e-08
    falling_s_at_20_mv_per_ns: 2.207e-09
    rising_s_at_20_mv_per_ns: 1.03e-08
    falling_s_at_50_mv_per_ns: 1.644e-09
    rising_s_at_50_mv_per_ns: 9.989e-09
  - bound: high
    bias_a: 8.4375e-08
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 2.269e-06
    falling_s_at_5_mv_per_ns: 2.543e-09
    rising_s_at_5_mv_per_ns: 7.471e-09
    falling_s_at_20_mv_per_ns: 1.806e-09
    rising_s_at_20_mv_per_ns: 7.079e-09
    falling_s_at_50_mv_per_ns: 1.372e-09
    rising_s_at_50_mv_per_ns: 6.853e-09
  - bound: high
    bias_a: 1.125e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 2.991e-06
    falling_s_at_5_mv_per_ns: 2.146e-09
    rising_s_at_5_mv_per_ns: 5.836e-09
    falling_s_at_20_mv_per_ns: 1.573e-09
    rising_s_at_20_mv_per_ns: 5.453e-09
    falling_s_at_50_mv_per_ns: 1.212e-09
    rising_s_at_50_mv_per_ns: 5.268e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 4.418e-06
    falling_s_at_5_mv_per_ns: 1.683e-09
    rising_s_at_5_mv_per_ns: 4.244e-09
    falling_s_at_20_mv_per_ns: 1.302e-09
    rising_s_at_20_mv_per_ns: 3.809e-09
    falling_s_at_50_mv_per_ns: 1.024e-09
    rising_s_at_50_mv_per_ns: 3.663e-09
  - bound: high
    bias_a: 5.625e-08
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 1.681e-06
    falling_s_at_5_mv_per_ns: 3.171e-09
    rising_s_at_5_mv_per_ns: 1.517e-08
    falling_s_at_20_mv_per_ns: 2.128e-09
    rising_s_at_20_mv_per_ns: 1.465e-08
    falling_s_at_50_mv_per_ns: 1.566e-09
    rising_s_at_50_mv_per_ns: 1.435e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 2.449e-06
    falling_s_at_5_mv_per_ns: 2.493e-09
    rising_s_at_5_mv_per_ns: 1.038e-08
    falling_s_at_20_mv_per_ns: 1.74e-09
    rising_s_at_20_mv_per_ns: 9.94e-09
    falling_s_at_50_mv_per_ns: 1.305e-09
    rising_s_at_50_mv_per_ns: 9.718e-09
  - bound: high
    bias_a: 1.125e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 3.209e-06
    falling_s_at_5_mv_per_ns: 2.089e-09
    rising_s_at_5_mv_per_ns: 7.994e-09
    falling_s_at_20_mv_per_ns: 1.513e-09
    rising_s_at_20_mv_per_ns: 7.564e-09
    falling_s_at_50_mv_per_ns: 1.151e-09
    rising_s_at_50_mv_per_ns: 7.384e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: tt_hot
    process: tt
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 4.715e-06
    falling_s_at_5_mv_per_ns: 1.606e-09
    rising_s_at_5_mv_per_ns: 5.644e-09
    falling_s_at_20_mv_per_ns: 1.245e-09
    rising_s_at_20_mv_per_ns: 5.175e-09
    falling_s_at_50_mv_per_ns: 9.693e-10
    rising_s_at_50_mv_per_ns: 5.035e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 1.344e-06
    falling_s_at_5_mv_per_ns: 3.874e-09
    rising_s_at_5_mv_per_ns: 9.585e-09
    falling_s_at_20_mv_per_ns: 2.386e-09
    rising_s_at_20_mv_per_ns: 9.354e-09
    falling_s_at_50_mv_per_ns: 1.746e-09
    rising_s_at_50_mv_per_ns: 9.08e-09
  - bound: high
    bias_a: 8.4375e-08
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 2.008e-06
    falling_s_at_5_mv_per_ns: 3.231e-09
    rising_s_at_5_mv_per_ns: 6.564e-09
    falling_s_at_20_mv_per_ns: 2.013e-09
    rising_s_at_20_mv_per_ns: 6.507e-09
    falling_s_at_50_mv_per_ns: 1.508e-09
    rising_s_at_50_mv_per_ns: 6.316e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 2.667e-06
    falling_s_at_5_mv_per_ns: 2.856e-09
    rising_s_at_5_mv_per_ns: 5.061e-09
    falling_s_at_20_mv_per_ns: 1.795e-09
    rising_s_at_20_mv_per_ns: 5.049e-09
    falling_s_at_50_mv_per_ns: 1.365e-09
    rising_s_at_50_mv_per_ns: 4.9e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 3.968e-06
    falling_s_at_5_mv_per_ns: 2.42e-09
    rising_s_at_5_mv_per_ns: 3.584e-09
    falling_s_at_20_mv_per_ns: 1.543e-09
    rising_s_at_20_mv_per_ns: 3.557e-09
    falling_s_at_50_mv_per_ns: 1.196e-09
    rising_s_at_50_mv_per_ns: 3.448e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.534e-06
    falling_s_at_5_mv_per_ns: 3.328e-09
    rising_s_at_5_mv_per_ns: 1.228e-08
    falling_s_at_20_mv_per_ns: 2.135e-09
    rising_s_at_20_mv_per_ns: 1.205e-08
    falling_s_at_50_mv_per_ns: 1.564e-09
    rising_s_at_50_mv_per_ns: 1.174e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 2.281e-06
    falling_s_at_5_mv_per_ns: 2.742e-09
    rising_s_at_5_mv_per_ns: 8.334e-09
    falling_s_at_20_mv_per_ns: 1.795e-09
    rising_s_at_20_mv_per_ns: 8.263e-09
    falling_s_at_50_mv_per_ns: 1.342e-09
    rising_s_at_50_mv_per_ns: 8.05e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.02e-06
    falling_s_at_5_mv_per_ns: 2.396e-09
    rising_s_at_5_mv_per_ns: 6.366e-09
    falling_s_at_20_mv_per_ns: 1.596e-09
    rising_s_at_20_mv_per_ns: 6.358e-09
    falling_s_at_50_mv_per_ns: 1.209e-09
    rising_s_at_50_mv_per_ns: 6.194e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ss_cold
    process: ss
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 4.477e-06
    falling_s_at_5_mv_per_ns: 1.986e-09
    rising_s_at_5_mv_per_ns: 4.446e-09
    falling_s_at_20_mv_per_ns: 1.363e-09
    rising_s_at_20_mv_per_ns: 4.441e-09
    falling_s_at_50_mv_per_ns: 1.051e-09
    rising_s_at_50_mv_per_ns: 4.324e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.444e-06
    falling_s_at_5_mv_per_ns: 3.783e-09
    rising_s_at_5_mv_per_ns: 1.104e-08
    falling_s_at_20_mv_per_ns: 2.509e-09
    rising_s_at_20_mv_per_ns: 1.055e-08
    falling_s_at_50_mv_per_ns: 1.855e-09
    rising_s_at_50_mv_per_ns: 1.02e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 2.134e-06
    falling_s_at_5_mv_per_ns: 3.056e-09
    rising_s_at_5_mv_per_ns: 7.643e-09
    falling_s_at_20_mv_per_ns: 2.076e-09
    rising_s_at_20_mv_per_ns: 7.306e-09
    falling_s_at_50_mv_per_ns: 1.561e-09
    rising_s_at_50_mv_per_ns: 7.046e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 2.817e-06
    falling_s_at_5_mv_per_ns: 2.637e-09
    rising_s_at_5_mv_per_ns: 5.938e-09
    falling_s_at_20_mv_per_ns: 1.825e-09
    rising_s_at_20_mv_per_ns: 5.655e-09
    falling_s_at_50_mv_per_ns: 1.389e-09
    rising_s_at_50_mv_per_ns: 5.444e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 4.17e-06
    falling_s_at_5_mv_per_ns: 2.158e-09
    rising_s_at_5_mv_per_ns: 4.255e-09
    falling_s_at_20_mv_per_ns: 1.535e-09
    rising_s_at_20_mv_per_ns: 3.973e-09
    falling_s_at_50_mv_per_ns: 1.189e-09
    rising_s_at_50_mv_per_ns: 3.81e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 1.574e-06
    falling_s_at_5_mv_per_ns: 3.668e-09
    rising_s_at_5_mv_per_ns: 1.525e-08
    falling_s_at_20_mv_per_ns: 2.405e-09
    rising_s_at_20_mv_per_ns: 1.479e-08
    falling_s_at_50_mv_per_ns: 1.767e-09
    rising_s_at_50_mv_per_ns: 1.443e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 2.318e-06
    falling_s_at_5_mv_per_ns: 2.958e-09
    rising_s_at_5_mv_per_ns: 1.043e-08
    falling_s_at_20_mv_per_ns: 1.992e-09
    rising_s_at_20_mv_per_ns: 1.011e-08
    falling_s_at_50_mv_per_ns: 1.49e-09
    rising_s_at_50_mv_per_ns: 9.842e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 3.054e-06
    falling_s_at_5_mv_per_ns: 2.539e-09
    rising_s_at_5_mv_per_ns: 8.014e-09
    falling_s_at_20_mv_per_ns: 1.75e-09
    rising_s_at_20_mv_per_ns: 7.737e-09
    falling_s_at_50_mv_per_ns: 1.326e-09
    rising_s_at_50_mv_per_ns: 7.524e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ss_hot
    process: ss
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 4.513e-06
    falling_s_at_5_mv_per_ns: 2.044e-09
    rising_s_at_5_mv_per_ns: 5.604e-09
    falling_s_at_20_mv_per_ns: 1.468e-09
    rising_s_at_20_mv_per_ns: 5.343e-09
    falling_s_at_50_mv_per_ns: 1.134e-09
    rising_s_at_50_mv_per_ns: 5.182e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 1.612e-06
    falling_s_at_5_mv_per_ns: 2.872e-09
    rising_s_at_5_mv_per_ns: 7.49e-09
    falling_s_at_20_mv_per_ns: 1.812e-09
    rising_s_at_20_mv_per_ns: 7.522e-09
    falling_s_at_50_mv_per_ns: 1.322e-09
    rising_s_at_50_mv_per_ns: 7.354e-09
  - bound: high
    bias_a: 8.4375e-08
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 2.395e-06
    falling_s_at_5_mv_per_ns: 2.354e-09
    rising_s_at_5_mv_per_ns: 5.174e-09
    falling_s_at_20_mv_per_ns: 1.508e-09
    rising_s_at_20_mv_per_ns: 5.214e-09
    falling_s_at_50_mv_per_ns: 1.116e-09
    rising_s_at_50_mv_per_ns: 5.113e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 3.166e-06
    falling_s_at_5_mv_per_ns: 2.047e-09
    rising_s_at_5_mv_per_ns: 4.064e-09
    falling_s_at_20_mv_per_ns: 1.331e-09
    rising_s_at_20_mv_per_ns: 4.034e-09
    falling_s_at_50_mv_per_ns: 9.94e-10
    rising_s_at_50_mv_per_ns: 3.966e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.2
    resting_current_a: 4.678e-06
    falling_s_at_5_mv_per_ns: 1.68e-09
    rising_s_at_5_mv_per_ns: 3.017e-09
    falling_s_at_20_mv_per_ns: 1.125e-09
    rising_s_at_20_mv_per_ns: 2.811e-09
    falling_s_at_50_mv_per_ns: 8.511e-10
    rising_s_at_50_mv_per_ns: 2.792e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 1.756e-06
    falling_s_at_5_mv_per_ns: 2.377e-09
    rising_s_at_5_mv_per_ns: 1.097e-08
    falling_s_at_20_mv_per_ns: 1.598e-09
    rising_s_at_20_mv_per_ns: 1.085e-08
    falling_s_at_50_mv_per_ns: 1.184e-09
    rising_s_at_50_mv_per_ns: 1.069e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 2.593e-06
    falling_s_at_5_mv_per_ns: 1.861e-09
    rising_s_at_5_mv_per_ns: 7.371e-09
    falling_s_at_20_mv_per_ns: 1.314e-09
    rising_s_at_20_mv_per_ns: 7.294e-09
    falling_s_at_50_mv_per_ns: 9.927e-10
    rising_s_at_50_mv_per_ns: 7.193e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 3.413e-06
    falling_s_at_5_mv_per_ns: 1.542e-09
    rising_s_at_5_mv_per_ns: 5.649e-09
    falling_s_at_20_mv_per_ns: 1.148e-09
    rising_s_at_20_mv_per_ns: 5.524e-09
    falling_s_at_50_mv_per_ns: 8.795e-10
    rising_s_at_50_mv_per_ns: 5.452e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ff_cold
    process: ff
    temperature_c: -40
    vin_v: 1.8
    resting_current_a: 5.019e-06
    falling_s_at_5_mv_per_ns: 1.146e-09
    rising_s_at_5_mv_per_ns: 4.027e-09
    falling_s_at_20_mv_per_ns: 9.493e-10
    rising_s_at_20_mv_per_ns: 3.765e-09
    falling_s_at_50_mv_per_ns: 7.46e-10
    rising_s_at_50_mv_per_ns: 3.716e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 1.752e-06
    falling_s_at_5_mv_per_ns: 2.521e-09
    rising_s_at_5_mv_per_ns: 1.039e-08
    falling_s_at_20_mv_per_ns: 1.864e-09
    rising_s_at_20_mv_per_ns: 9.886e-09
    falling_s_at_50_mv_per_ns: 1.417e-09
    rising_s_at_50_mv_per_ns: 9.669e-09
  - bound: high
    bias_a: 8.4375e-08
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 2.519e-06
    falling_s_at_5_mv_per_ns: 1.902e-09
    rising_s_at_5_mv_per_ns: 7.268e-09
    falling_s_at_20_mv_per_ns: 1.514e-09
    rising_s_at_20_mv_per_ns: 6.747e-09
    falling_s_at_50_mv_per_ns: 1.177e-09
    rising_s_at_50_mv_per_ns: 6.583e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 3.283e-06
    falling_s_at_5_mv_per_ns: 1.532e-09
    rising_s_at_5_mv_per_ns: 5.748e-09
    falling_s_at_20_mv_per_ns: 1.307e-09
    rising_s_at_20_mv_per_ns: 5.162e-09
    falling_s_at_50_mv_per_ns: 1.034e-09
    rising_s_at_50_mv_per_ns: 5.023e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.2
    resting_current_a: 4.799e-06
    falling_s_at_5_mv_per_ns: 1.093e-09
    rising_s_at_5_mv_per_ns: 4.273e-09
    falling_s_at_20_mv_per_ns: 1.063e-09
    rising_s_at_20_mv_per_ns: 3.575e-09
    falling_s_at_50_mv_per_ns: 8.667e-10
    rising_s_at_50_mv_per_ns: 3.455e-09
  - bound: high
    bias_a: 5.625e-08
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 2.062e-06
    falling_s_at_5_mv_per_ns: 2.501e-09
    rising_s_at_5_mv_per_ns: 1.488e-08
    falling_s_at_20_mv_per_ns: 1.817e-09
    rising_s_at_20_mv_per_ns: 1.427e-08
    falling_s_at_50_mv_per_ns: 1.354e-09
    rising_s_at_50_mv_per_ns: 1.405e-08
  - bound: high
    bias_a: 8.4375e-08
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 2.864e-06
    falling_s_at_5_mv_per_ns: 1.866e-09
    rising_s_at_5_mv_per_ns: 1.029e-08
    falling_s_at_20_mv_per_ns: 1.473e-09
    rising_s_at_20_mv_per_ns: 9.645e-09
    falling_s_at_50_mv_per_ns: 1.121e-09
    rising_s_at_50_mv_per_ns: 9.481e-09
  - bound: high
    bias_a: 1.125e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 3.661e-06
    falling_s_at_5_mv_per_ns: 1.474e-09
    rising_s_at_5_mv_per_ns: 8.004e-09
    falling_s_at_20_mv_per_ns: 1.266e-09
    rising_s_at_20_mv_per_ns: 7.302e-09
    falling_s_at_50_mv_per_ns: 9.811e-10
    rising_s_at_50_mv_per_ns: 7.162e-09
  - bound: high
    bias_a: 1.6875e-07
    corner: ff_hot
    process: ff
    temperature_c: 125
    vin_v: 1.8
    resting_current_a: 5.239e-06
    falling_s_at_5_mv_per_ns: 9.923e-10
    rising_s_at_5_mv_per_ns: 5.792e-09
    falling_s_at_20_mv_per_ns: 1.02e-09
    rising_s_at_20_mv_per_ns: 4.956e-09
    falling_s_at_50_mv_per_ns: 8.157e-10
    rising_s_at_50_mv_per_ns: 4.831e-09
  - bound: low
    bias_a: 1.25e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 3.384e-06
    falling_s_at_5_mv_per_ns: 2.28e-09
    rising_s_at_5_mv_per_ns: 2.002e-09
    falling_s_at_20_mv_per_ns: 1.407e-09
    rising_s_at_20_mv_per_ns: 2.03e-09
    falling_s_at_50_mv_per_ns: 1.062e-09
    rising_s_at_50_mv_per_ns: 1.987e-09
    added_for_spec: true
  - bound: low
    bias_a: 1.875e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 5.08e-06
    falling_s_at_5_mv_per_ns: 2.033e-09
    rising_s_at_5_mv_per_ns: 1.464e-09
    falling_s_at_20_mv_per_ns: 1.243e-09
    rising_s_at_20_mv_per_ns: 1.474e-09
    falling_s_at_50_mv_per_ns: 9.44e-10
    rising_s_at_50_mv_per_ns: 1.444e-09
    added_for_spec: true
  - bound: low
    bias_a: 2.5e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 6.787e-06
    falling_s_at_5_mv_per_ns: 1.912e-09
    rising_s_at_5_mv_per_ns: 1.169e-09
    falling_s_at_20_mv_per_ns: 1.155e-09
    rising_s_at_20_mv_per_ns: 1.193e-09
    falling_s_at_50_mv_per_ns: 8.794e-10
    rising_s_at_50_mv_per_ns: 1.16e-09
    added_for_spec: true
  - bound: low
    bias_a: 3.75e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 1.021e-05
    falling_s_at_5_mv_per_ns: 1.814e-09
    rising_s_at_5_mv_per_ns: 8.282e-10
    falling_s_at_20_mv_per_ns: 1.066e-09
    rising_s_at_20_mv_per_ns: 9.072e-10
    falling_s_at_50_mv_per_ns: 8.122e-10
    rising_s_at_50_mv_per_ns: 8.68e-10
    added_for_spec: true
  - bound: high
    bias_a: 5.625e-08
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 1.465e-06
    falling_s_at_5_mv_per_ns: 3.305e-09
    rising_s_at_5_mv_per_ns: 9.373e-09
    falling_s_at_20_mv_per_ns: 2.139e-09
    rising_s_at_20_mv_per_ns: 9.11e-09
    falling_s_at_50_mv_per_ns: 1.571e-09
    rising_s_at_50_mv_per_ns: 8.838e-09
    added_for_spec: true
  - bound: high
    bias_a: 8.4375e-08
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 2.182e-06
    falling_s_at_5_mv_per_ns: 2.687e-09
    rising_s_at_5_mv_per_ns: 6.478e-09
    falling_s_at_20_mv_per_ns: 1.769e-09
    rising_s_at_20_mv_per_ns: 6.33e-09
    falling_s_at_50_mv_per_ns: 1.321e-09
    rising_s_at_50_mv_per_ns: 6.142e-09
    added_for_spec: true
  - bound: high
    bias_a: 1.125e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 2.893e-06
    falling_s_at_5_mv_per_ns: 2.324e-09
    rising_s_at_5_mv_per_ns: 5.053e-09
    falling_s_at_20_mv_per_ns: 1.554e-09
    rising_s_at_20_mv_per_ns: 4.907e-09
    falling_s_at_50_mv_per_ns: 1.174e-09
    rising_s_at_50_mv_per_ns: 4.761e-09
    added_for_spec: true
  - bound: high
    bias_a: 1.6875e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.2
    resting_current_a: 4.301e-06
    falling_s_at_5_mv_per_ns: 1.897e-09
    rising_s_at_5_mv_per_ns: 3.667e-09
    falling_s_at_20_mv_per_ns: 1.304e-09
    rising_s_at_20_mv_per_ns: 3.451e-09
    falling_s_at_50_mv_per_ns: 1.002e-09
    rising_s_at_50_mv_per_ns: 3.346e-09
    added_for_spec: true
  - bound: low
    bias_a: 1.25e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 3.597e-06
    falling_s_at_5_mv_per_ns: 1.852e-09
    rising_s_at_5_mv_per_ns: 2.496e-09
    falling_s_at_20_mv_per_ns: 1.242e-09
    rising_s_at_20_mv_per_ns: 2.473e-09
    falling_s_at_50_mv_per_ns: 9.481e-10
    rising_s_at_50_mv_per_ns: 2.421e-09
    added_for_spec: true
  - bound: low
    bias_a: 1.875e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 5.366e-06
    falling_s_at_5_mv_per_ns: 1.573e-09
    rising_s_at_5_mv_per_ns: 1.836e-09
    falling_s_at_20_mv_per_ns: 1.08e-09
    rising_s_at_20_mv_per_ns: 1.756e-09
    falling_s_at_50_mv_per_ns: 8.361e-10
    rising_s_at_50_mv_per_ns: 1.728e-09
    added_for_spec: true
  - bound: low
    bias_a: 2.5e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 7.139e-06
    falling_s_at_5_mv_per_ns: 1.414e-09
    rising_s_at_5_mv_per_ns: 1.499e-09
    falling_s_at_20_mv_per_ns: 9.874e-10
    rising_s_at_20_mv_per_ns: 1.403e-09
    falling_s_at_50_mv_per_ns: 7.717e-10
    rising_s_at_50_mv_per_ns: 1.377e-09
    added_for_spec: true
  - bound: low
    bias_a: 3.75e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 1.07e-05
    falling_s_at_5_mv_per_ns: 1.242e-09
    rising_s_at_5_mv_per_ns: 1.138e-09
    falling_s_at_20_mv_per_ns: 8.825e-10
    rising_s_at_20_mv_per_ns: 1.059e-09
    falling_s_at_50_mv_per_ns: 6.986e-10
    rising_s_at_50_mv_per_ns: 1.02e-09
    added_for_spec: true
  - bound: high
    bias_a: 5.625e-08
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 1.596e-06
    falling_s_at_5_mv_per_ns: 2.979e-09
    rising_s_at_5_mv_per_ns: 1.323e-08
    falling_s_at_20_mv_per_ns: 1.972e-09
    rising_s_at_20_mv_per_ns: 1.29e-08
    falling_s_at_50_mv_per_ns: 1.455e-09
    rising_s_at_50_mv_per_ns: 1.263e-08
    added_for_spec: true
  - bound: high
    bias_a: 8.4375e-08
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 2.368e-06
    falling_s_at_5_mv_per_ns: 2.377e-09
    rising_s_at_5_mv_per_ns: 8.97e-09
    falling_s_at_20_mv_per_ns: 1.624e-09
    rising_s_at_20_mv_per_ns: 8.741e-09
    falling_s_at_50_mv_per_ns: 1.222e-09
    rising_s_at_50_mv_per_ns: 8.554e-09
    added_for_spec: true
  - bound: high
    bias_a: 1.125e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 3.132e-06
    falling_s_at_5_mv_per_ns: 2.018e-09
    rising_s_at_5_mv_per_ns: 6.858e-09
    falling_s_at_20_mv_per_ns: 1.422e-09
    rising_s_at_20_mv_per_ns: 6.653e-09
    falling_s_at_50_mv_per_ns: 1.084e-09
    rising_s_at_50_mv_per_ns: 6.508e-09
    added_for_spec: true
  - bound: high
    bias_a: 1.6875e-07
    corner: tt 27 C
    process: tt
    temperature_c: 27
    vin_v: 1.8
    resting_current_a: 4.645e-06
    falling_s_at_5_mv_per_ns: 1.583e-09
    rising_s_at_5_mv_per_ns: 4.815e-09
    falling_s_at_20_mv_per_ns: 1.185e-09
    rising_s_at_20_mv_per_ns: 4.561e-09
    falling_s_at_50_mv_per_ns: 9.224e-10
    rising_s_at_50_mv_per_ns: 4.455e-09
    added_for_spec: true

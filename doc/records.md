# Model records

The text below is the output of `make records` (`bench/records.py`), run once at commit e1b9863 of this repository with the transistor all-transitions file of `make transitions`. It is copied here as printed, because the build folder is not kept, with the transistor file's path made relative to the repository.

## Parts

```
typical: 10000 model parts, numpy default_rng seed 1001, population from the 10 mismatch samples in build/records/sim
  string: unit 502.91 ohm, random unit sigma 0.562 %, systematic unit error 0.269 % rms (largest +1.734 % at unit 64), gradient +0.243 +- 0.210 %
  buffer: range coefficients the mean of the samples, range error VREFL to VREFH -0.591 mV
  tester offset (27 C, 1.2 V, word 16) +0.824 +- 1.308 mV
  drift to -40 C at the corner's supply -0.182 +- 0.038 mV (r = +0.45 against the offset), trim step 1.0488 mV
  drift to 27 C at the corner's supply +0.000 +- 0.000 mV (no spread), trim step 1.2578 mV
  drift to 85 C at the corner's supply +0.197 +- 0.038 mV (r = -0.60 against the offset), trim step 1.4345 mV
  trim step at 27 C, 1.2 V 1.2578 mV
  offset and drift are drawn independently, because no |r| exceeds 0.765 (1 % level for 10 samples), and the drifts to the three temperatures jointly with the samples' covariance
  the model's trim is linear about word 16, while the circuit's carry step below it is off by +0.039 mV on average (carry_error_mv), which this record leaves out
  range error and INL are the model's at the corner's own supply and temperature, also for the tester reading

  INL end-point |max| (LSB): mean 0.0471, sigma 0.0185, 99.9th percentile 0.1192, worst 0.1493, within +-0.5 LSB: 10000 of 10000
  trim word: 12 to 19, at a rail (0 or 31): 0, histogram 12: 30, 13: 332, 14: 1758, 15: 3507, 16: 3036, 17: 1179, 18: 148, 19: 10
  zero-code error after trim (mV), limit +-4 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.047   0.371  -1.147  +1.201  10000 of 10000   -0.193  -0.816  +0.364
      27 C  -0.003   0.360  -0.632  +0.632  10000 of 10000   -0.183  -0.609  +0.321
      85 C  +0.077   0.452  -1.169  +1.344  10000 of 10000   -0.131  -0.808  +0.710
    yield at all three temperatures: 10000 of 10000
  zero-code error untrimmed (stretch) (mV), limit +-20 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  +0.649   1.295  -3.962  +5.396  10000 of 10000   +0.642  -1.872  +2.110
      27 C  +0.831   1.295  -3.775  +5.603  10000 of 10000   +0.824  -1.641  +2.311
      85 C  +1.028   1.297  -3.575  +5.828  10000 of 10000   +1.022  -1.388  +2.515
    yield at all three temperatures: 10000 of 10000
  full-scale error after trim (stretch) (LSB), limit +-0.5 LSB, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.153   0.079  -0.385  +0.117  10000 of 10000   -0.169  -0.287  -0.055
      27 C  -0.144   0.077  -0.292  +0.006  10000 of 10000   -0.199  -0.300  -0.082
      85 C  -0.127   0.096  -0.392  +0.142  10000 of 10000   -0.234  -0.388  -0.047
    yield at all three temperatures: 10000 of 10000

slow_cold: 10000 model parts, numpy default_rng seed 1002, population from the 10 mismatch samples in build/records/sim
  string: unit 546.89 ohm, random unit sigma 0.563 %, systematic unit error 0.252 % rms (largest +1.578 % at unit 64), gradient +0.280 +- 0.211 %
  buffer: range coefficients the mean of the samples, range error VREFL to VREFH -0.406 mV
  tester offset (27 C, 1.2 V, word 16) +0.920 +- 1.308 mV
  drift to -40 C at the corner's supply -0.194 +- 0.031 mV (r = +0.13 against the offset), trim step 1.0936 mV
  drift to 27 C at the corner's supply +0.023 +- 0.009 mV (r = -0.91 against the offset), trim step 1.3101 mV
  drift to 85 C at the corner's supply +0.243 +- 0.041 mV (r = -0.65 against the offset), trim step 1.4922 mV
  trim step at 27 C, 1.2 V 1.2855 mV
  offset and drift are drawn jointly with the samples' covariance, because |r| exceeds 0.765 (1 % level for 10 samples) at 27 C
  the model's trim is linear about word 16, while the circuit's carry step below it is off by +0.040 mV on average (carry_error_mv), which this record leaves out
  range error and INL are the model's at the corner's own supply and temperature, also for the tester reading

  INL end-point |max| (LSB): mean 0.0470, sigma 0.0185, 99.9th percentile 0.1180, worst 0.1438, within +-0.5 LSB: 10000 of 10000
  trim word: 12 to 19, at a rail (0 or 31): 0, histogram 12: 42, 13: 390, 14: 1857, 15: 3561, 16: 2961, 17: 1027, 18: 155, 19: 7
  zero-code error after trim (mV), limit +-4 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.075   0.363  -1.049  +1.109  10000 of 10000   -0.134  -0.668  +0.410
      27 C  -0.016   0.385  -0.823  +0.813  10000 of 10000   -0.103  -0.613  +0.500
      85 C  +0.072   0.511  -1.412  +1.597  10000 of 10000   -0.036  -0.801  +0.913
    yield at all three temperatures: 10000 of 10000
  zero-code error untrimmed (stretch) (mV), limit +-20 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  +0.718   1.310  -3.925  +5.484  10000 of 10000   +0.726  -1.770  +2.174
      27 C  +0.934   1.297  -3.644  +5.639  10000 of 10000   +0.942  -1.518  +2.410
      85 C  +1.154   1.279  -3.334  +5.774  10000 of 10000   +1.162  -1.248  +2.640
    yield at all three temperatures: 10000 of 10000
  full-scale error after trim (stretch) (LSB), limit +-0.5 LSB, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.119   0.077  -0.326  +0.133  10000 of 10000   -0.150  -0.242  -0.040
      27 C  -0.106   0.082  -0.284  +0.075  10000 of 10000   -0.176  -0.299  -0.034
      85 C  -0.088   0.109  -0.409  +0.241  10000 of 10000   -0.208  -0.384  +0.007
    yield at all three temperatures: 10000 of 10000

fast_hot: 10000 model parts, numpy default_rng seed 1003, population from the 10 mismatch samples in build/records/sim
  string: unit 459.78 ohm, random unit sigma 0.559 %, systematic unit error 0.300 % rms (largest +1.963 % at unit 64), gradient -0.234 +- 0.210 %
  buffer: range coefficients the mean of the samples, range error VREFL to VREFH -0.887 mV
  tester offset (27 C, 1.2 V, word 16) +0.730 +- 1.312 mV
  drift to -40 C at the corner's supply -0.177 +- 0.046 mV (r = +0.62 against the offset), trim step 1.0082 mV
  drift to 27 C at the corner's supply -0.015 +- 0.006 mV (r = +0.93 against the offset), trim step 1.2110 mV
  drift to 85 C at the corner's supply +0.187 +- 0.036 mV (r = -0.59 against the offset), trim step 1.3786 mV
  trim step at 27 C, 1.2 V 1.2290 mV
  offset and drift are drawn jointly with the samples' covariance, because |r| exceeds 0.765 (1 % level for 10 samples) at 27 C
  the model's trim is linear about word 16, while the circuit's carry step below it is off by +0.036 mV on average (carry_error_mv), which this record leaves out
  range error and INL are the model's at the corner's own supply and temperature, also for the tester reading

  INL end-point |max| (LSB): mean 0.0408, sigma 0.0147, 99.9th percentile 0.1007, worst 0.1219, within +-0.5 LSB: 10000 of 10000
  trim word: 11 to 19, at a rail (0 or 31): 0, histogram 11: 1, 12: 32, 13: 296, 14: 1537, 15: 3407, 16: 3227, 17: 1273, 18: 214, 19: 13
  zero-code error after trim (mV), limit +-4 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.031   0.415  -1.416  +1.332  10000 of 10000   -0.247  -0.969  +0.331
      27 C  +0.015   0.354  -0.757  +0.773  10000 of 10000   -0.252  -0.602  +0.205
      85 C  +0.120   0.422  -0.985  +1.223  10000 of 10000   -0.185  -0.775  +0.547
    yield at all three temperatures: 10000 of 10000
  zero-code error untrimmed (stretch) (mV), limit +-20 mV, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  +0.550   1.345  -4.293  +5.949  10000 of 10000   +0.553  -1.983  +2.046
      27 C  +0.713   1.322  -4.057  +5.995  10000 of 10000   +0.716  -1.761  +2.223
      85 C  +0.914   1.296  -3.761  +6.072  10000 of 10000   +0.917  -1.499  +2.423
    yield at all three temperatures: 10000 of 10000
  full-scale error after trim (stretch) (LSB), limit +-0.5 LSB, model parts and the 10 transistor samples:
      temp    mean   sigma     min     max  within            samples mean     min     max
     -40 C  -0.211   0.089  -0.513  +0.081   9998 of 10000   -0.184  -0.326  -0.065
      27 C  -0.201   0.076  -0.372  -0.030  10000 of 10000   -0.216  -0.297  -0.122
      85 C  -0.179   0.090  -0.417  +0.063  10000 of 10000   -0.263  -0.396  -0.103
    yield at all three temperatures: 9998 of 10000
```

## Transitions

```
slow_cold: model settling of all 4032 ordered transitions to 2.34375 mV, word 16, against the transistors in build/transitions/settling_slow_cold.txt
  model parameters from build/records/nominal/spec/model/slow_cold/model.json
  both sides are the nominal slow_cold corner without mismatch, at trim word 16

  ten slowest by the model                  | ten slowest by the transistors
  from to  model ns  trans ns  trans rank  | from to  trans ns  model ns  model rank
    63  0      63.3    55.326           5  |    0 63    56.699      62.5           2
     0 63      62.5    56.699           1  |    1 63    56.068      61.8           5
    62  0      62.3    54.120          13  |    0 62    55.796      61.8           5
    63  1      62.3    54.410          10  |    2 63    55.466      61.2          10
     0 62      61.8    55.796           3  |   63  0    55.326      63.3           1
     1 63      61.8    56.068           2  |    1 62    55.183      61.1          11
    61  0      61.6    53.161          22  |    0 61    54.927      61.1          11
    62  1      61.6    53.265          21  |    3 63    54.789      60.5          17
    63  2      61.6    53.709          17  |    2 62    54.531      60.5          17
     2 63      61.2    55.466           4  |   63  1    54.410      62.3           3

  Spearman rank correlation over all 4032 transitions: 0.9190
  worst by the model 63.3 ns (63 to 0), by the transistors 56.699 ns (0 to 63)
  the model's ten slowest contain the transistors' slowest transition, which is rank 2 by the model (ties share the best rank)
```

## Noise

```
typical: output noise at code 32, the model's density against the whole circuit's .noise
  from build/records/nominal/spec/model/typical/model.json

  band              circuit uV rms  model uV rms  model / circuit
     1e+03    1e+04           11.63         11.62            1.000
     1e+04    1e+05           13.97         13.97            0.999
     1e+05    1e+06           28.23         28.19            0.998
     1e+06    1e+07           83.28         81.14            0.974
     1e+03    1e+07           89.79         87.79            0.978

  frequency  circuit nV/rtHz  model nV/rtHz
      1e+03           237.53         237.51
      1e+04            79.44          79.42
      1e+05            36.04          36.01
      1e+06            28.27          28.20
      1e+07            27.76          26.15
```

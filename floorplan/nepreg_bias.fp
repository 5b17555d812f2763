# nepreg_bias floorplan

spacing 0.5

# NMOS row
group core    1 1 MN1 MN2a MN2b MN2c MN2d
group rs      1 2 RS
group startup 1 3 MSU MSN MSM
group sinks   1 4 MN5 MN6 MN7
group floor   1 5 MNF
group lockout 1 6 MUV MUIN MULN MUH MUE
group lockdiv 1 7 RU1 RU2 RU3 RU4 RU5 RU6 RU7 RU8 RU9 RU10 RU11 RU12 RU13 RU14 RU15 RU16 RU17 RU18 RU19 RU20 RU21 RU22 RU23 RD1 RD2 RD3 RD4

# PMOS row
group mirror  2 1 MP3 MP4 MP5 MP6 MP7
group weak    2 2 MSP1 MSP2 MSP3
group pullup  2 3 MSD MSE MIN MPU
group delay   2 4 CEN
group lockload 2 5 MUP MUIP MULP
group decouple 2 6 CNC

# core loop
route nb     metal1 0.5 core mirror startup
route rs     metal1 0.5 core rs
route pbias  metal2 0.5 mirror core startup lockload

# start-up and pull-up
route su     metal1 0.5 weak startup pullup
route sd     metal1 0.5 startup pullup
route en     metal1 0.5 pullup delay lockout
route gate   metal2 1.0 pullup

# bias outputs
route nbias  metal1 0.5 sinks floor
route ncasc  metal1 0.5 mirror sinks decouple
route pcasc  metal1 0.5 mirror sinks
route out    metal2 1.0 floor

# lockout
route sense  metal1 0.5 lockdiv lockout
route hyst   metal1 0.5 lockdiv lockout
route trip   metal1 0.5 lockload lockout
route uvlob  metal1 0.5 lockload lockout
route uvlo   metal1 0.5 lockload lockout
route degeneration metal1 0.5 lockout lockdiv

# supply
route vin    metal2 2.0 mirror weak pullup lockload lockdiv

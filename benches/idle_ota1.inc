* Idle first OTA for benches of the DAC inside the drawn core
* Hold it as an integrator on its own common mode, off the DAC's reference node. Left
* open, its outputs are free to move, and the wiring couples them into IN.
iota1 ibias_ota1 0 1u
vcm_ota1 cm_ota1 0 0.9
rota1_inp cm_ota1 ota1_inp 390k
rota1_inn cm_ota1 ota1_inn 390k
cota1_p ota1_inp x1n 20p
cota1_n ota1_inn x1p 20p
rota1_dcp ota1_inp x1n 16meg
rota1_dcn ota1_inn x1p 16meg

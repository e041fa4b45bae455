* Enable and blanking logic's Verilog model alone, loaded by benches/logic.sp
* Written by crosstrip.logicbench (make logic-bench); do not edit. Inputs and outputs swing 0 V to 1 V.
VC_A c_a 0 PWL(0 0 1200n 0 1201n 1 2600n 1 2601n 0 3483.33n 0 3484.33n 1 3625n 1 3626n 0 4816.67n 0 4817.67n 1 4958.33n 1 4959.33n 0 6150n 0 6151n 1 6291.67n 1 6292.67n 0 7483.33n 0 7484.33n 1 7625n 1 7626n 0 8816.67n 0 8817.67n 1 8958.33n 1 8959.33n 0 10150n 0 10151n 1 10291.7n 1 10292.7n 0 11816.7n 0 11817.7n 1 11875n 1 11876n 0 12483.3n 0 12484.3n 1 12541.7n 1 12542.7n 0 13150n 0 13151n 1 13208.3n 1 13209.3n 0 13816.7n 0 13817.7n 1 13875n 1 13876n 0 14483.3n 0 14484.3n 1 14541.7n 1 14542.7n 0 15150n 0 15151n 1 15208.3n 1 15209.3n 0)
VC_B c_b 0 PWL(0 0 800n 0 801n 1 1200n 1 1201n 0 1600n 0 1601n 1 2400n 1 2401n 0 2600n 0 2601n 1 2800n 1 2801n 0 4150n 0 4151n 1 4291.67n 1 4292.67n 0 5483.33n 0 5484.33n 1 5625n 1 5626n 0 6816.67n 0 6817.67n 1 6958.33n 1 6959.33n 0 8150n 0 8151n 1 8291.67n 1 8292.67n 0 9483.33n 0 9484.33n 1 9625n 1 9626n 0 10816.7n 0 10817.7n 1 10958.3n 1 10959.3n 0 12150n 0 12151n 1 12208.3n 1 12209.3n 0 12816.7n 0 12817.7n 1 12875n 1 12876n 0 13483.3n 0 13484.3n 1 13541.7n 1 13542.7n 0 14150n 0 14151n 1 14208.3n 1 14209.3n 0 14816.7n 0 14817.7n 1 14875n 1 14876n 0 15483.3n 0 15484.3n 1 15541.7n 1 15542.7n 0)
VCK ck 0 PWL(0 0 600n 0 601n 1 800n 1 801n 0 1000n 0 1001n 1 1200n 1 1201n 0 1400n 0 1401n 1 1600n 1 1601n 0 1800n 0 1801n 1 2200n 1 2201n 0 2400n 0 2401n 1 2800n 1 2801n 0 3100n 0 3101n 1 3200n 1 3201n 0 3766.67n 0 3767.67n 1 3866.67n 1 3867.67n 0 4433.33n 0 4434.33n 1 4533.33n 1 4534.33n 0 5100n 0 5101n 1 5200n 1 5201n 0 5766.67n 0 5767.67n 1 5866.67n 1 5867.67n 0 6433.33n 0 6434.33n 1 6533.33n 1 6534.33n 0 7100n 0 7101n 1 7200n 1 7201n 0 7766.67n 0 7767.67n 1 7866.67n 1 7867.67n 0 8433.33n 0 8434.33n 1 8533.33n 1 8534.33n 0 9100n 0 9101n 1 9200n 1 9201n 0 9766.67n 0 9767.67n 1 9866.67n 1 9867.67n 0 10433.3n 0 10434.3n 1 10533.3n 1 10534.3n 0 11600n 0 11601n 1 11700n 1 11701n 0 11933.3n 0 11934.3n 1 12033.3n 1 12034.3n 0 12266.7n 0 12267.7n 1 12366.7n 1 12367.7n 0 12600n 0 12601n 1 12700n 1 12701n 0 12933.3n 0 12934.3n 1 13033.3n 1 13034.3n 0 13266.7n 0 13267.7n 1 13366.7n 1 13367.7n 0 13600n 0 13601n 1 13700n 1 13701n 0 13933.3n 0 13934.3n 1 14033.3n 1 14034.3n 0 14266.7n 0 14267.7n 1 14366.7n 1 14367.7n 0 14600n 0 14601n 1 14700n 1 14701n 0 14933.3n 0 14934.3n 1 15033.3n 1 15034.3n 0 15266.7n 0 15267.7n 1 15366.7n 1 15367.7n 0)
VPD pd 0 PWL(0 1 200n 1 201n 0 2000n 0 2001n 1 3000n 1 3001n 0 11300n 0 11301n 1 11500n 1 11501n 0 14316.7n 0 14317.7n 1 14336.7n 1 14337.7n 0 15800n 0 15801n 1)
VBIAS_OK bias_ok 0 PWL(0 0 3050n 0 3051n 1 11100n 1 11101n 0 11550n 0 11551n 1 15600n 1 15601n 0)
aref_in [ck pd bias_ok c_a c_b] [d_ck d_pd d_bias_ok d_c_a d_c_b] todigital
.model todigital adc_bridge(in_low=0.5 in_high=0.5)
aref [d_ck d_pd d_bias_ok d_c_a d_c_b] [q_en1 q_en2 q_en q_enb q_blank] null reference
.model reference d_cosim simulation="build/logic/detector_logic.so"
aref_out [q_en1 q_en2 q_en q_enb q_blank] [r_en1 r_en2 r_en r_enb r_blank] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.end

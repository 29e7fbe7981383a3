* ss temp=-40.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 num_threads=1
.temp -40.0
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param wire_scale=1.0
.param avt_mv_um=1.2
.param mismatch_seeds=10

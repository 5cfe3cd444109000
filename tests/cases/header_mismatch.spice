* slow sample 2
.lib $PDK_ROOT/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/models/cornerMOShv.lib mos_ss_mismatch
.lib $PDK_ROOT/models/cornerRES.lib res_wcs_mismatch
.lib $PDK_ROOT/models/cornerCAP.lib cap_wcs_mismatch
.lib $PDK_ROOT/models/cornerHBT.lib hbt_wcs_mismatch
.lib $PDK_ROOT/models/cornerDIO.lib dio_ss
.include $PDK_ROOT/models/sg13g2_bondpad.lib
.option seed=2 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08
.param vrefp=0.9
.param vrefn=0.3
.param vcm=0.6

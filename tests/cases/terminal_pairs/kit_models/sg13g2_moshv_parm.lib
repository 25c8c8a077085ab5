* ------------------------------------------------------------------------------
* sg13g2_moshv_parm.lib    reduced hv MOS model cards with SOA blocks
* ------------------------------------------------------------------------------
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level = 103
+ SWSOA = 'SWSOA'
+ VGS_MAX = 2.9 VGD_MAX = 2.9 VGB_MAX = 2.8
+ VDS_MAX = 2.9 VDB_MAX = 1.5 VSB_MAX = 1.5

.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ level = 103
+ SWSOA = 'SWSOA'
+ VGS_MAX = 2.9 VGD_MAX = 2.7 VGB_MAX = 2.8
+ VDS_MAX = 2.9 VDB_MAX = 1.5 VSB_MAX = 1.5

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level = 103
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.1 VGD_MAX = 3.1 VGB_MAX = 3.1
+ VDS_MAX = 3.1 VDB_MAX = 1.7 VSB_MAX = 1.7

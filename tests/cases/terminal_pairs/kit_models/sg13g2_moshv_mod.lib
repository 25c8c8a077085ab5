* ------------------------------------------------------------------------------
* sg13g2_moshv_mod.lib    reduced hv MOS model file of the kit
* ------------------------------------------------------------------------------
.param SWSOA = 0

.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0
.include sg13g2_moshv_parm.lib
.if (rfmode == 0)
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
              + w=w
              + l=l
.else
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp_rf
              + w=w
              + l=l
.endif
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1
.include sg13g2_moshv_parm.lib
            Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp
              + w=w
              + l=l
.ends

.subckt isolbox a c sub
+ w=1u l=1u
.ends

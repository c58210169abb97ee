# lv_nmos, written by glade
VERSION 5.8 ; 
MACRO lv_nmos
    CLASS BLOCK  ;
    FOREIGN lv_nmos 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.880 BY 2.440 ;
    PIN g 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.470 2.140 3.410 2.440 ; 
                RECT 0.470 2.140 3.410 2.440 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.990 0.260 1.930 ; 
                RECT 1.860 0.990 2.020 1.930 ; 
                RECT 3.620 0.990 3.780 1.930 ; 
                RECT 0.100 0.810 0.260 0.990 ; 
                RECT 1.860 0.810 2.020 0.990 ; 
                RECT 3.620 0.810 3.780 0.990 ; 
                RECT 0.100 0.510 3.780 0.810 ; 
                RECT 0.100 0.510 3.780 0.810 ; 
        END 
    END s 
    PIN d 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.980 0.990 1.140 1.930 ; 
                RECT 2.740 0.990 2.900 1.930 ; 
                RECT 0.910 1.305 1.210 1.615 ; 
                RECT 2.670 1.305 2.970 1.615 ; 
            LAYER Metal2 ;
                RECT 0.030 1.310 3.850 1.610 ; 
                RECT 0.030 1.310 3.850 1.610 ; 
        END 
    END d 
    PIN b 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 0.030 3.850 0.330 ; 
                RECT 0.030 0.030 3.850 0.330 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.370 0.960 0.870 1.960 ; 
            RECT 1.250 0.960 1.750 1.960 ; 
            RECT 2.130 0.960 2.630 1.960 ; 
            RECT 3.010 0.960 3.510 1.960 ; 
    END 
END lv_nmos 
END LIBRARY 


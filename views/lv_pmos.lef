# lv_pmos, written by glade
VERSION 5.8 ; 
MACRO lv_pmos
    CLASS BLOCK  ;
    FOREIGN lv_pmos 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.060 BY 2.000 ;
    PIN g 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.595 1.690 1.465 1.990 ; 
                RECT 0.595 1.690 1.465 1.990 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.380 1.200 0.540 1.510 ; 
                RECT 1.520 1.200 1.680 1.510 ; 
                RECT 0.380 1.020 0.540 1.200 ; 
                RECT 1.520 1.020 1.680 1.200 ; 
                RECT 0.380 0.720 1.680 1.020 ; 
                RECT 0.380 0.720 1.680 1.020 ; 
        END 
    END s 
    PIN d 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.950 1.200 1.110 1.510 ; 
                RECT 0.880 1.200 1.180 1.510 ; 
            LAYER Metal2 ;
                RECT 0.310 1.205 1.750 1.505 ; 
                RECT 0.310 1.205 1.750 1.505 ; 
        END 
    END d 
    PIN b 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.310 0.240 1.750 0.540 ; 
                RECT 0.310 0.240 1.750 0.540 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.680 1.210 0.810 1.505 ; 
            RECT 1.250 1.210 1.380 1.505 ; 
    END 
END lv_pmos 
END LIBRARY 


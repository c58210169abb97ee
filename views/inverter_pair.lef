# inverter_pair, written by glade
VERSION 5.8 ; 
MACRO inverter_pair
    CLASS BLOCK  ;
    FOREIGN inverter_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.450 BY 3.050 ;
    PIN in1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.410 1.120 0.710 1.420 ; 
                RECT 0.410 1.120 0.710 1.420 ; 
        END 
    END in1 
    PIN out1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.890 0.680 1.050 2.010 ; 
                RECT 0.890 0.680 1.050 2.010 ; 
        END 
    END out1 
    PIN in2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.740 1.120 2.040 1.420 ; 
                RECT 1.740 1.120 2.040 1.420 ; 
        END 
    END in2 
    PIN out2 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.400 0.680 1.560 2.010 ; 
                RECT 1.400 0.680 1.560 2.010 ; 
        END 
    END out2 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.380 1.750 0.540 2.810 ; 
                RECT 1.910 1.750 2.070 2.810 ; 
                RECT 0.240 2.510 2.210 2.810 ; 
                RECT 0.240 2.510 2.210 2.810 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.380 0.030 0.540 0.940 ; 
                RECT 1.910 0.030 2.070 0.940 ; 
                RECT 0.240 0.030 2.210 0.330 ; 
                RECT 0.240 0.030 2.210 0.330 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.650 0.660 0.780 0.960 ; 
            RECT 0.650 1.580 0.780 2.180 ; 
            RECT 1.670 0.660 1.800 0.960 ; 
            RECT 1.670 1.580 1.800 2.180 ; 
    END 
END inverter_pair 
END LIBRARY 


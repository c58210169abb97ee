# delay_cell, written by glade
VERSION 5.8 ; 
MACRO delay_cell
    CLASS BLOCK  ;
    FOREIGN delay_cell 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.280 BY 4.460 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.145 2.970 0.415 3.180 ; 
                RECT -0.105 2.110 0.105 3.180 ; 
            LAYER Metal2 ;
                RECT -0.580 2.155 0.145 2.355 ; 
                RECT -0.145 2.155 0.145 2.355 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.995 2.970 1.555 3.180 ; 
                RECT 1.035 2.110 1.245 3.180 ; 
            LAYER Metal2 ;
                RECT -0.580 2.975 1.285 3.175 ; 
                RECT -0.145 2.975 0.145 3.175 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.490 0.810 0.650 1.110 ; 
                RECT 0.420 0.810 0.720 1.110 ; 
                RECT 0.490 3.535 0.650 3.835 ; 
                RECT 0.420 3.535 0.720 3.835 ; 
                RECT 1.565 1.330 2.125 1.540 ; 
                RECT 1.565 2.560 1.855 2.770 ; 
                RECT 1.605 1.330 1.815 2.770 ; 
            LAYER Metal2 ;
                RECT 0.320 0.810 0.820 1.100 ; 
                RECT 0.320 3.535 0.820 3.825 ; 
                RECT 0.425 2.155 2.425 2.355 ; 
                RECT 0.425 2.565 1.855 2.765 ; 
                RECT 2.135 2.155 2.425 2.355 ; 
            LAYER Metal3 ;
                RECT 0.470 0.810 0.670 3.825 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.425 1.330 0.985 1.540 ; 
                RECT 0.425 2.560 0.715 2.770 ; 
                RECT 0.465 1.330 0.675 2.770 ; 
                RECT 1.630 0.810 1.790 1.110 ; 
                RECT 1.560 0.810 1.860 1.110 ; 
                RECT 1.630 3.535 1.790 3.835 ; 
                RECT 1.560 3.535 1.860 3.835 ; 
            LAYER Metal2 ;
                RECT 1.460 0.810 1.960 1.100 ; 
                RECT 1.460 3.535 1.960 3.825 ; 
                RECT 1.565 2.975 2.425 3.175 ; 
                RECT 0.425 1.335 1.855 1.535 ; 
                RECT 2.135 2.975 2.425 3.175 ; 
            LAYER Metal3 ;
                RECT 1.610 0.810 1.810 3.825 ; 
        END 
    END outn 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.080 3.550 0.080 4.460 ; 
                RECT 1.060 3.550 1.220 4.460 ; 
                RECT 2.200 3.550 2.360 4.460 ; 
                RECT -0.150 4.310 2.430 4.610 ; 
        END 
    END vdd 
    PIN ctrl 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.080 0.330 0.080 1.085 ; 
                RECT 1.060 0.330 1.220 1.085 ; 
                RECT 2.200 0.330 2.360 1.085 ; 
                RECT -0.150 0.330 2.430 0.630 ; 
        END 
    END ctrl 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.150 -0.150 2.430 0.150 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.220 0.805 0.350 1.105 ; 
            RECT 0.220 3.380 0.350 3.980 ; 
            RECT 0.790 0.805 0.920 0.955 ; 
            RECT 0.790 3.680 0.920 3.980 ; 
            RECT 1.360 0.805 1.490 1.105 ; 
            RECT 1.360 3.380 1.490 3.980 ; 
            RECT 1.930 0.805 2.060 0.955 ; 
            RECT 1.930 3.680 2.060 3.980 ; 
    END 
END delay_cell 
END LIBRARY 


# delay_cell_x4, written by glade
VERSION 5.8 ; 
MACRO delay_cell_x4
    CLASS BLOCK  ;
    FOREIGN delay_cell_x4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.560 BY 5.340 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.145 3.245 0.985 3.455 ; 
                RECT -0.105 2.385 0.105 3.455 ; 
            LAYER Metal2 ;
                RECT -0.580 2.430 0.145 2.630 ; 
                RECT -0.145 2.430 0.145 2.630 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.135 3.245 3.265 3.455 ; 
                RECT 2.175 2.385 2.385 3.455 ; 
            LAYER Metal2 ;
                RECT -0.580 3.250 2.425 3.450 ; 
                RECT -0.145 3.250 0.145 3.450 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.490 0.960 0.650 1.260 ; 
                RECT 0.420 0.960 0.720 1.260 ; 
                RECT 1.630 0.825 1.790 1.260 ; 
                RECT 1.560 0.960 1.860 1.260 ; 
                RECT 0.490 3.785 0.650 4.750 ; 
                RECT 0.420 4.450 0.720 4.750 ; 
                RECT 1.630 4.425 1.790 4.750 ; 
                RECT 1.560 4.450 1.860 4.750 ; 
                RECT 2.705 1.605 4.405 1.815 ; 
                RECT 2.705 2.835 2.995 3.045 ; 
                RECT 2.745 1.605 2.955 3.045 ; 
            LAYER Metal2 ;
                RECT 0.320 0.960 0.820 1.250 ; 
                RECT 1.460 0.960 1.960 1.250 ; 
                RECT 0.320 4.450 0.820 4.740 ; 
                RECT 1.460 4.450 1.960 4.740 ; 
                RECT 0.425 2.430 4.705 2.630 ; 
                RECT 0.425 2.840 2.995 3.040 ; 
                RECT 4.415 2.430 4.705 2.630 ; 
            LAYER Metal3 ;
                RECT 0.470 0.960 0.670 4.740 ; 
                RECT 1.610 0.960 1.810 4.740 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.425 1.605 2.125 1.815 ; 
                RECT 0.425 2.835 0.715 3.045 ; 
                RECT 0.465 1.605 0.675 3.045 ; 
                RECT 2.770 0.960 2.930 1.260 ; 
                RECT 2.700 0.960 3.000 1.260 ; 
                RECT 3.910 0.825 4.070 1.260 ; 
                RECT 3.840 0.960 4.140 1.260 ; 
                RECT 2.770 3.785 2.930 4.750 ; 
                RECT 2.700 4.450 3.000 4.750 ; 
                RECT 3.910 4.425 4.070 4.750 ; 
                RECT 3.840 4.450 4.140 4.750 ; 
            LAYER Metal2 ;
                RECT 2.600 0.960 3.100 1.250 ; 
                RECT 3.740 0.960 4.240 1.250 ; 
                RECT 2.600 4.450 3.100 4.740 ; 
                RECT 3.740 4.450 4.240 4.740 ; 
                RECT 2.705 3.250 4.705 3.450 ; 
                RECT 0.425 1.610 2.995 1.810 ; 
                RECT 4.415 3.250 4.705 3.450 ; 
            LAYER Metal3 ;
                RECT 2.750 0.960 2.950 4.740 ; 
                RECT 3.890 0.960 4.090 4.740 ; 
        END 
    END outn 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.080 3.785 0.080 5.340 ; 
                RECT 1.060 3.785 1.220 5.340 ; 
                RECT 2.200 3.785 2.360 5.340 ; 
                RECT 3.340 3.785 3.500 5.340 ; 
                RECT 4.480 3.785 4.640 5.340 ; 
                RECT -0.150 5.190 4.710 5.490 ; 
        END 
    END vdd 
    PIN ctrl 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.080 0.330 0.080 1.235 ; 
                RECT 1.060 0.330 1.220 1.235 ; 
                RECT 2.200 0.330 2.360 1.235 ; 
                RECT 3.340 0.330 3.500 1.235 ; 
                RECT 4.480 0.330 4.640 1.235 ; 
                RECT -0.150 0.330 4.710 0.630 ; 
        END 
    END ctrl 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT -0.150 -0.150 4.710 0.150 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.220 0.805 0.350 1.405 ; 
            RECT 0.220 3.655 0.350 4.855 ; 
            RECT 0.790 0.805 0.920 1.405 ; 
            RECT 0.790 3.655 0.920 4.855 ; 
            RECT 1.360 0.805 1.490 1.105 ; 
            RECT 1.360 4.255 1.490 4.855 ; 
            RECT 1.930 0.805 2.060 1.105 ; 
            RECT 1.930 4.255 2.060 4.855 ; 
            RECT 2.500 0.805 2.630 1.405 ; 
            RECT 2.500 3.655 2.630 4.855 ; 
            RECT 3.070 0.805 3.200 1.405 ; 
            RECT 3.070 3.655 3.200 4.855 ; 
            RECT 3.640 0.805 3.770 1.105 ; 
            RECT 3.640 4.255 3.770 4.855 ; 
            RECT 4.210 0.805 4.340 1.105 ; 
            RECT 4.210 4.255 4.340 4.855 ; 
    END 
END delay_cell_x4 
END LIBRARY 


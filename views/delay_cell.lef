# delay_cell, written by glade
VERSION 5.8 ; 
MACRO delay_cell
    CLASS BLOCK  ;
    FOREIGN delay_cell 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.320 BY 5.030 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.435 3.150 0.995 3.360 ; 
                RECT 0.475 2.290 0.685 3.360 ; 
            LAYER Metal2 ;
                RECT 0.000 2.335 0.725 2.535 ; 
                RECT 0.435 2.335 0.725 2.535 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.575 3.150 2.135 3.360 ; 
                RECT 1.615 2.290 1.825 3.360 ; 
            LAYER Metal2 ;
                RECT 0.000 3.155 1.865 3.355 ; 
                RECT 0.435 3.155 0.725 3.355 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.070 0.990 1.230 1.290 ; 
                RECT 1.000 0.990 1.300 1.290 ; 
                RECT 1.070 3.715 1.230 4.015 ; 
                RECT 1.000 3.715 1.300 4.015 ; 
                RECT 2.145 1.510 2.705 1.720 ; 
                RECT 2.145 2.740 2.435 2.950 ; 
                RECT 2.185 1.510 2.395 2.950 ; 
            LAYER Metal2 ;
                RECT 0.900 0.990 1.400 1.280 ; 
                RECT 0.900 3.715 1.400 4.005 ; 
                RECT 1.005 2.335 3.005 2.535 ; 
                RECT 1.005 2.745 2.435 2.945 ; 
                RECT 2.715 2.335 3.005 2.535 ; 
            LAYER Metal3 ;
                RECT 1.050 0.990 1.250 4.005 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.005 1.510 1.565 1.720 ; 
                RECT 1.005 2.740 1.295 2.950 ; 
                RECT 1.045 1.510 1.255 2.950 ; 
                RECT 2.210 0.990 2.370 1.290 ; 
                RECT 2.140 0.990 2.440 1.290 ; 
                RECT 2.210 3.715 2.370 4.015 ; 
                RECT 2.140 3.715 2.440 4.015 ; 
            LAYER Metal2 ;
                RECT 2.040 0.990 2.540 1.280 ; 
                RECT 2.040 3.715 2.540 4.005 ; 
                RECT 2.145 3.155 3.005 3.355 ; 
                RECT 1.005 1.515 2.435 1.715 ; 
                RECT 2.715 3.155 3.005 3.355 ; 
            LAYER Metal3 ;
                RECT 2.190 0.990 2.390 4.005 ; 
        END 
    END outn 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.500 3.730 0.660 4.640 ; 
                RECT 1.640 3.730 1.800 4.640 ; 
                RECT 2.780 3.730 2.940 4.640 ; 
                RECT 0.430 4.490 3.010 4.790 ; 
        END 
    END vdd 
    PIN ctrl 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.500 0.510 0.660 1.265 ; 
                RECT 1.640 0.510 1.800 1.265 ; 
                RECT 2.780 0.510 2.940 1.265 ; 
                RECT 0.430 0.510 3.010 0.810 ; 
        END 
    END ctrl 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.430 0.030 3.010 0.330 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.800 0.985 0.930 1.285 ; 
            RECT 0.800 3.560 0.930 4.160 ; 
            RECT 1.370 0.985 1.500 1.135 ; 
            RECT 1.370 3.860 1.500 4.160 ; 
            RECT 1.940 0.985 2.070 1.285 ; 
            RECT 1.940 3.560 2.070 4.160 ; 
            RECT 2.510 0.985 2.640 1.135 ; 
            RECT 2.510 3.860 2.640 4.160 ; 
    END 
END delay_cell 
END LIBRARY 


# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 76.77 BY 61.935 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.58 0.125 21.58 31.795 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.58 0.125 27.58 31.795 ;
    END
  END outn
  PIN ctap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.77 35.295 70.77 61.435 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 74.77 35.295 76.77 61.435 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 71.77 35.295 73.77 61.435 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 65.77 35.295 67.77 61.435 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 22.58 0.125 24.58 31.795 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.5 0.125 18.58 0.625 ;
      RECT 0.5 0.625 1 31.295 ;
      RECT 18.08 0.625 18.58 31.295 ;
      RECT 3.82 2.265 4.15 2.435 ;
      RECT 5.77 2.265 6.1 2.435 ;
      RECT 8.22 2.265 8.55 2.435 ;
      RECT 10.67 2.265 11 2.435 ;
      RECT 13.12 2.265 13.45 2.435 ;
      RECT 15.55 2.265 15.88 2.435 ;
      RECT 3.68 2.605 3.85 5.245 ;
      RECT 4.12 2.605 4.29 5.245 ;
      RECT 5.61 2.605 5.78 5.245 ;
      RECT 6.09 2.605 6.26 5.245 ;
      RECT 6.57 2.605 6.74 5.245 ;
      RECT 8.06 2.605 8.23 5.245 ;
      RECT 8.54 2.605 8.71 5.245 ;
      RECT 9.02 2.605 9.19 5.245 ;
      RECT 10.51 2.605 10.68 5.245 ;
      RECT 10.99 2.605 11.16 5.245 ;
      RECT 11.47 2.605 11.64 5.245 ;
      RECT 12.96 2.605 13.13 5.245 ;
      RECT 13.44 2.605 13.61 5.245 ;
      RECT 13.92 2.605 14.09 5.245 ;
      RECT 15.41 2.605 15.58 5.245 ;
      RECT 15.85 2.605 16.02 5.245 ;
      RECT 3.82 5.415 4.15 5.585 ;
      RECT 6.25 5.415 6.58 5.585 ;
      RECT 8.7 5.415 9.03 5.585 ;
      RECT 11.15 5.415 11.48 5.585 ;
      RECT 13.6 5.415 13.93 5.585 ;
      RECT 15.55 5.415 15.88 5.585 ;
      RECT 8.77 6.885 10.93 12.615 ;
      RECT 11.55 6.885 13.71 12.615 ;
      RECT 8.77 13.095 10.93 18.825 ;
      RECT 11.55 13.095 13.71 18.825 ;
      RECT 8.77 19.305 10.93 25.035 ;
      RECT 11.55 19.305 13.71 25.035 ;
      RECT 3.82 26.335 4.15 26.505 ;
      RECT 5.77 26.335 6.1 26.505 ;
      RECT 8.22 26.335 8.55 26.505 ;
      RECT 10.67 26.335 11 26.505 ;
      RECT 13.12 26.335 13.45 26.505 ;
      RECT 15.55 26.335 15.88 26.505 ;
      RECT 3.68 26.675 3.85 29.315 ;
      RECT 4.12 26.675 4.29 29.315 ;
      RECT 5.61 26.675 5.78 29.315 ;
      RECT 6.09 26.675 6.26 29.315 ;
      RECT 6.57 26.675 6.74 29.315 ;
      RECT 8.06 26.675 8.23 29.315 ;
      RECT 8.54 26.675 8.71 29.315 ;
      RECT 9.02 26.675 9.19 29.315 ;
      RECT 10.51 26.675 10.68 29.315 ;
      RECT 10.99 26.675 11.16 29.315 ;
      RECT 11.47 26.675 11.64 29.315 ;
      RECT 12.96 26.675 13.13 29.315 ;
      RECT 13.44 26.675 13.61 29.315 ;
      RECT 13.92 26.675 14.09 29.315 ;
      RECT 15.41 26.675 15.58 29.315 ;
      RECT 15.85 26.675 16.02 29.315 ;
      RECT 3.82 29.485 4.15 29.655 ;
      RECT 6.25 29.485 6.58 29.655 ;
      RECT 8.7 29.485 9.03 29.655 ;
      RECT 11.15 29.485 11.48 29.655 ;
      RECT 13.6 29.485 13.93 29.655 ;
      RECT 15.55 29.485 15.88 29.655 ;
      RECT 0.5 31.295 18.58 31.795 ;
      RECT 0.5 35.295 64.77 35.795 ;
      RECT 0.5 35.795 1 52.93 ;
      RECT 64.27 35.795 64.77 61.435 ;
      RECT 3.91 37.39 4.91 37.56 ;
      RECT 5.2 37.39 6.2 37.56 ;
      RECT 6.49 37.39 7.49 37.56 ;
      RECT 7.78 37.39 8.78 37.56 ;
      RECT 10.56 37.39 11.56 37.56 ;
      RECT 11.85 37.39 12.85 37.56 ;
      RECT 13.14 37.39 14.14 37.56 ;
      RECT 14.43 37.39 15.43 37.56 ;
      RECT 17.21 37.39 18.21 37.56 ;
      RECT 18.5 37.39 19.5 37.56 ;
      RECT 19.79 37.39 20.79 37.56 ;
      RECT 21.08 37.39 22.08 37.56 ;
      RECT 23.86 37.39 24.86 37.56 ;
      RECT 25.15 37.39 26.15 37.56 ;
      RECT 26.44 37.39 27.44 37.56 ;
      RECT 27.73 37.39 28.73 37.56 ;
      RECT 30.51 37.39 31.51 37.56 ;
      RECT 31.8 37.39 32.8 37.56 ;
      RECT 33.09 37.39 34.09 37.56 ;
      RECT 34.38 37.39 35.38 37.56 ;
      RECT 37.16 37.39 38.16 37.56 ;
      RECT 38.45 37.39 39.45 37.56 ;
      RECT 39.74 37.39 40.74 37.56 ;
      RECT 41.03 37.39 42.03 37.56 ;
      RECT 43.81 37.39 44.81 37.56 ;
      RECT 45.1 37.39 46.1 37.56 ;
      RECT 46.39 37.39 47.39 37.56 ;
      RECT 47.68 37.39 48.68 37.56 ;
      RECT 50.46 37.39 51.46 37.56 ;
      RECT 51.75 37.39 52.75 37.56 ;
      RECT 53.04 37.39 54.04 37.56 ;
      RECT 54.33 37.39 55.33 37.56 ;
      RECT 57.11 37.39 58.11 37.56 ;
      RECT 58.4 37.39 59.4 37.56 ;
      RECT 59.69 37.39 60.69 37.56 ;
      RECT 60.98 37.39 61.98 37.56 ;
      RECT 3.68 37.775 3.85 43.625 ;
      RECT 4.97 37.775 5.14 43.625 ;
      RECT 6.26 37.775 6.43 43.625 ;
      RECT 7.55 37.775 7.72 43.625 ;
      RECT 8.84 37.775 9.01 43.625 ;
      RECT 10.33 37.775 10.5 43.625 ;
      RECT 11.62 37.775 11.79 43.625 ;
      RECT 12.91 37.775 13.08 43.625 ;
      RECT 14.2 37.775 14.37 43.625 ;
      RECT 15.49 37.775 15.66 43.625 ;
      RECT 16.98 37.775 17.15 43.625 ;
      RECT 18.27 37.775 18.44 43.625 ;
      RECT 19.56 37.775 19.73 43.625 ;
      RECT 20.85 37.775 21.02 43.625 ;
      RECT 22.14 37.775 22.31 43.625 ;
      RECT 23.63 37.775 23.8 43.625 ;
      RECT 24.92 37.775 25.09 43.625 ;
      RECT 26.21 37.775 26.38 43.625 ;
      RECT 27.5 37.775 27.67 43.625 ;
      RECT 28.79 37.775 28.96 43.625 ;
      RECT 30.28 37.775 30.45 43.625 ;
      RECT 31.57 37.775 31.74 43.625 ;
      RECT 32.86 37.775 33.03 43.625 ;
      RECT 34.15 37.775 34.32 43.625 ;
      RECT 35.44 37.775 35.61 43.625 ;
      RECT 36.93 37.775 37.1 43.625 ;
      RECT 38.22 37.775 38.39 43.625 ;
      RECT 39.51 37.775 39.68 43.625 ;
      RECT 40.8 37.775 40.97 43.625 ;
      RECT 42.09 37.775 42.26 43.625 ;
      RECT 43.58 37.775 43.75 43.625 ;
      RECT 44.87 37.775 45.04 43.625 ;
      RECT 46.16 37.775 46.33 43.625 ;
      RECT 47.45 37.775 47.62 43.625 ;
      RECT 48.74 37.775 48.91 43.625 ;
      RECT 50.23 37.775 50.4 43.625 ;
      RECT 51.52 37.775 51.69 43.625 ;
      RECT 52.81 37.775 52.98 43.625 ;
      RECT 54.1 37.775 54.27 43.625 ;
      RECT 55.39 37.775 55.56 43.625 ;
      RECT 56.88 37.775 57.05 43.625 ;
      RECT 58.17 37.775 58.34 43.625 ;
      RECT 59.46 37.775 59.63 43.625 ;
      RECT 60.75 37.775 60.92 43.625 ;
      RECT 62.04 37.775 62.21 43.625 ;
      RECT 3.91 43.84 4.91 44.01 ;
      RECT 5.2 43.84 6.2 44.01 ;
      RECT 6.49 43.84 7.49 44.01 ;
      RECT 7.78 43.84 8.78 44.01 ;
      RECT 10.56 43.84 11.56 44.01 ;
      RECT 11.85 43.84 12.85 44.01 ;
      RECT 13.14 43.84 14.14 44.01 ;
      RECT 14.43 43.84 15.43 44.01 ;
      RECT 17.21 43.84 18.21 44.01 ;
      RECT 18.5 43.84 19.5 44.01 ;
      RECT 19.79 43.84 20.79 44.01 ;
      RECT 21.08 43.84 22.08 44.01 ;
      RECT 23.86 43.84 24.86 44.01 ;
      RECT 25.15 43.84 26.15 44.01 ;
      RECT 26.44 43.84 27.44 44.01 ;
      RECT 27.73 43.84 28.73 44.01 ;
      RECT 30.51 43.84 31.51 44.01 ;
      RECT 31.8 43.84 32.8 44.01 ;
      RECT 33.09 43.84 34.09 44.01 ;
      RECT 34.38 43.84 35.38 44.01 ;
      RECT 37.16 43.84 38.16 44.01 ;
      RECT 38.45 43.84 39.45 44.01 ;
      RECT 39.74 43.84 40.74 44.01 ;
      RECT 41.03 43.84 42.03 44.01 ;
      RECT 43.81 43.84 44.81 44.01 ;
      RECT 45.1 43.84 46.1 44.01 ;
      RECT 46.39 43.84 47.39 44.01 ;
      RECT 47.68 43.84 48.68 44.01 ;
      RECT 50.46 43.84 51.46 44.01 ;
      RECT 51.75 43.84 52.75 44.01 ;
      RECT 53.04 43.84 54.04 44.01 ;
      RECT 54.33 43.84 55.33 44.01 ;
      RECT 57.11 43.84 58.11 44.01 ;
      RECT 58.4 43.84 59.4 44.01 ;
      RECT 59.69 43.84 60.69 44.01 ;
      RECT 60.98 43.84 61.98 44.01 ;
      RECT 3.91 45.21 4.91 45.38 ;
      RECT 5.2 45.21 6.2 45.38 ;
      RECT 6.49 45.21 7.49 45.38 ;
      RECT 7.78 45.21 8.78 45.38 ;
      RECT 10.56 45.21 11.56 45.38 ;
      RECT 11.85 45.21 12.85 45.38 ;
      RECT 13.14 45.21 14.14 45.38 ;
      RECT 14.43 45.21 15.43 45.38 ;
      RECT 17.21 45.21 18.21 45.38 ;
      RECT 18.5 45.21 19.5 45.38 ;
      RECT 19.79 45.21 20.79 45.38 ;
      RECT 21.08 45.21 22.08 45.38 ;
      RECT 23.86 45.21 24.86 45.38 ;
      RECT 25.15 45.21 26.15 45.38 ;
      RECT 26.44 45.21 27.44 45.38 ;
      RECT 27.73 45.21 28.73 45.38 ;
      RECT 30.51 45.21 31.51 45.38 ;
      RECT 31.8 45.21 32.8 45.38 ;
      RECT 33.09 45.21 34.09 45.38 ;
      RECT 34.38 45.21 35.38 45.38 ;
      RECT 37.16 45.21 38.16 45.38 ;
      RECT 38.45 45.21 39.45 45.38 ;
      RECT 39.74 45.21 40.74 45.38 ;
      RECT 41.03 45.21 42.03 45.38 ;
      RECT 43.81 45.21 44.81 45.38 ;
      RECT 45.1 45.21 46.1 45.38 ;
      RECT 46.39 45.21 47.39 45.38 ;
      RECT 47.68 45.21 48.68 45.38 ;
      RECT 50.46 45.21 51.46 45.38 ;
      RECT 51.75 45.21 52.75 45.38 ;
      RECT 53.04 45.21 54.04 45.38 ;
      RECT 54.33 45.21 55.33 45.38 ;
      RECT 57.11 45.21 58.11 45.38 ;
      RECT 58.4 45.21 59.4 45.38 ;
      RECT 59.69 45.21 60.69 45.38 ;
      RECT 60.98 45.21 61.98 45.38 ;
      RECT 3.68 45.595 3.85 51.445 ;
      RECT 4.97 45.595 5.14 51.445 ;
      RECT 6.26 45.595 6.43 51.445 ;
      RECT 7.55 45.595 7.72 51.445 ;
      RECT 8.84 45.595 9.01 51.445 ;
      RECT 10.33 45.595 10.5 51.445 ;
      RECT 11.62 45.595 11.79 51.445 ;
      RECT 12.91 45.595 13.08 51.445 ;
      RECT 14.2 45.595 14.37 51.445 ;
      RECT 15.49 45.595 15.66 51.445 ;
      RECT 16.98 45.595 17.15 51.445 ;
      RECT 18.27 45.595 18.44 51.445 ;
      RECT 19.56 45.595 19.73 51.445 ;
      RECT 20.85 45.595 21.02 51.445 ;
      RECT 22.14 45.595 22.31 51.445 ;
      RECT 23.63 45.595 23.8 51.445 ;
      RECT 24.92 45.595 25.09 51.445 ;
      RECT 26.21 45.595 26.38 51.445 ;
      RECT 27.5 45.595 27.67 51.445 ;
      RECT 28.79 45.595 28.96 51.445 ;
      RECT 30.28 45.595 30.45 51.445 ;
      RECT 31.57 45.595 31.74 51.445 ;
      RECT 32.86 45.595 33.03 51.445 ;
      RECT 34.15 45.595 34.32 51.445 ;
      RECT 35.44 45.595 35.61 51.445 ;
      RECT 36.93 45.595 37.1 51.445 ;
      RECT 38.22 45.595 38.39 51.445 ;
      RECT 39.51 45.595 39.68 51.445 ;
      RECT 40.8 45.595 40.97 51.445 ;
      RECT 42.09 45.595 42.26 51.445 ;
      RECT 43.58 45.595 43.75 51.445 ;
      RECT 44.87 45.595 45.04 51.445 ;
      RECT 46.16 45.595 46.33 51.445 ;
      RECT 47.45 45.595 47.62 51.445 ;
      RECT 48.74 45.595 48.91 51.445 ;
      RECT 50.23 45.595 50.4 51.445 ;
      RECT 51.52 45.595 51.69 51.445 ;
      RECT 52.81 45.595 52.98 51.445 ;
      RECT 54.1 45.595 54.27 51.445 ;
      RECT 55.39 45.595 55.56 51.445 ;
      RECT 56.88 45.595 57.05 51.445 ;
      RECT 58.17 45.595 58.34 51.445 ;
      RECT 59.46 45.595 59.63 51.445 ;
      RECT 60.75 45.595 60.92 51.445 ;
      RECT 62.04 45.595 62.21 51.445 ;
      RECT 3.91 51.66 4.91 51.83 ;
      RECT 5.2 51.66 6.2 51.83 ;
      RECT 6.49 51.66 7.49 51.83 ;
      RECT 7.78 51.66 8.78 51.83 ;
      RECT 10.56 51.66 11.56 51.83 ;
      RECT 11.85 51.66 12.85 51.83 ;
      RECT 13.14 51.66 14.14 51.83 ;
      RECT 14.43 51.66 15.43 51.83 ;
      RECT 17.21 51.66 18.21 51.83 ;
      RECT 18.5 51.66 19.5 51.83 ;
      RECT 19.79 51.66 20.79 51.83 ;
      RECT 21.08 51.66 22.08 51.83 ;
      RECT 23.86 51.66 24.86 51.83 ;
      RECT 25.15 51.66 26.15 51.83 ;
      RECT 26.44 51.66 27.44 51.83 ;
      RECT 27.73 51.66 28.73 51.83 ;
      RECT 30.51 51.66 31.51 51.83 ;
      RECT 31.8 51.66 32.8 51.83 ;
      RECT 33.09 51.66 34.09 51.83 ;
      RECT 34.38 51.66 35.38 51.83 ;
      RECT 37.16 51.66 38.16 51.83 ;
      RECT 38.45 51.66 39.45 51.83 ;
      RECT 39.74 51.66 40.74 51.83 ;
      RECT 41.03 51.66 42.03 51.83 ;
      RECT 43.81 51.66 44.81 51.83 ;
      RECT 45.1 51.66 46.1 51.83 ;
      RECT 46.39 51.66 47.39 51.83 ;
      RECT 47.68 51.66 48.68 51.83 ;
      RECT 50.46 51.66 51.46 51.83 ;
      RECT 51.75 51.66 52.75 51.83 ;
      RECT 53.04 51.66 54.04 51.83 ;
      RECT 54.33 51.66 55.33 51.83 ;
      RECT 57.11 51.66 58.11 51.83 ;
      RECT 58.4 51.66 59.4 51.83 ;
      RECT 59.69 51.66 60.69 51.83 ;
      RECT 60.98 51.66 61.98 51.83 ;
      RECT 0.5 52.93 64.27 53.43 ;
      RECT 0.5 53.43 1 60.935 ;
      RECT 3.84 54.53 4.17 54.7 ;
      RECT 4.8 54.53 5.13 54.7 ;
      RECT 6.84 54.53 10.84 54.7 ;
      RECT 11.13 54.53 15.13 54.7 ;
      RECT 3.68 54.915 3.85 58.955 ;
      RECT 4.16 54.915 4.33 58.955 ;
      RECT 4.64 54.915 4.81 58.955 ;
      RECT 5.12 54.915 5.29 58.955 ;
      RECT 6.61 54.915 6.78 58.155 ;
      RECT 10.9 54.915 11.07 58.155 ;
      RECT 15.19 54.915 15.36 58.155 ;
      RECT 6.84 58.37 10.84 58.54 ;
      RECT 11.13 58.37 15.13 58.54 ;
      RECT 4.32 59.17 4.65 59.34 ;
      RECT 0.5 60.935 64.27 61.435 ;
    LAYER met1 ;
      RECT 0.5 0.125 18.58 0.625 ;
      RECT 0.5 0.625 1 31.295 ;
      RECT 3 0.625 3.32 3.765 ;
      RECT 14.73 0.625 15.05 3.765 ;
      RECT 18.08 0.625 18.58 31.295 ;
      RECT 3.32 2.235 4.13 2.465 ;
      RECT 4.93 2.235 6.08 2.465 ;
      RECT 7.38 2.235 8.53 2.465 ;
      RECT 9.83 2.235 10.98 2.465 ;
      RECT 12.28 2.235 13.43 2.465 ;
      RECT 15.05 2.235 15.86 2.465 ;
      RECT 4.93 2.465 5.25 5.385 ;
      RECT 7.38 2.465 7.7 5.385 ;
      RECT 9.83 2.465 10.15 5.385 ;
      RECT 12.28 2.465 12.6 5.385 ;
      RECT 3.65 2.625 3.88 3.765 ;
      RECT 4.09 2.625 4.32 5.225 ;
      RECT 5.58 2.625 5.81 3.765 ;
      RECT 6.06 2.625 6.29 3.115 ;
      RECT 6.54 2.625 6.77 3.765 ;
      RECT 8.03 2.625 8.26 3.765 ;
      RECT 8.51 2.625 8.74 4.415 ;
      RECT 8.99 2.625 9.22 3.765 ;
      RECT 10.48 2.625 10.71 3.765 ;
      RECT 10.96 2.625 11.19 4.415 ;
      RECT 11.44 2.625 11.67 3.765 ;
      RECT 12.93 2.625 13.16 3.765 ;
      RECT 13.41 2.625 13.64 3.115 ;
      RECT 13.89 2.625 14.12 3.765 ;
      RECT 15.38 2.625 15.61 3.765 ;
      RECT 15.82 2.625 16.05 5.225 ;
      RECT 6.045 3.115 6.305 3.435 ;
      RECT 13.395 3.115 13.655 3.435 ;
      RECT 6.06 3.435 6.29 5.225 ;
      RECT 13.41 3.435 13.64 5.225 ;
      RECT 3 3.765 4.09 4.085 ;
      RECT 5.565 3.765 5.825 4.085 ;
      RECT 6.525 3.765 6.785 4.085 ;
      RECT 8.015 3.765 8.275 4.085 ;
      RECT 8.975 3.765 9.235 4.085 ;
      RECT 10.465 3.765 10.725 4.085 ;
      RECT 11.425 3.765 11.685 4.085 ;
      RECT 12.915 3.765 13.175 4.085 ;
      RECT 13.875 3.765 14.135 4.085 ;
      RECT 14.73 3.765 15.82 4.085 ;
      RECT 3 4.085 3.32 5.385 ;
      RECT 3.65 4.085 3.88 5.225 ;
      RECT 5.58 4.085 5.81 5.225 ;
      RECT 6.54 4.085 6.77 5.225 ;
      RECT 8.03 4.085 8.26 5.225 ;
      RECT 8.99 4.085 9.22 5.225 ;
      RECT 10.48 4.085 10.71 5.225 ;
      RECT 11.44 4.085 11.67 5.225 ;
      RECT 12.93 4.085 13.16 5.225 ;
      RECT 13.89 4.085 14.12 5.225 ;
      RECT 14.73 4.085 15.05 5.385 ;
      RECT 15.38 4.085 15.61 5.225 ;
      RECT 8.495 4.415 8.755 4.735 ;
      RECT 10.945 4.415 11.205 4.735 ;
      RECT 8.51 4.735 8.74 5.225 ;
      RECT 10.96 4.735 11.19 5.225 ;
      RECT 3 5.385 4.13 5.615 ;
      RECT 4.93 5.385 6.56 5.615 ;
      RECT 7.38 5.385 9.01 5.615 ;
      RECT 9.83 5.385 11.46 5.615 ;
      RECT 12.28 5.385 13.91 5.615 ;
      RECT 14.73 5.385 15.86 5.615 ;
      RECT 8.83 6.905 10.875 25.015 ;
      RECT 11.605 6.905 13.65 25.015 ;
      RECT 3 26.305 4.13 26.535 ;
      RECT 4.93 26.305 6.08 26.535 ;
      RECT 7.38 26.305 8.53 26.535 ;
      RECT 9.83 26.305 10.98 26.535 ;
      RECT 12.28 26.305 13.43 26.535 ;
      RECT 14.73 26.305 15.86 26.535 ;
      RECT 3 26.535 3.32 27.835 ;
      RECT 4.93 26.535 5.25 29.455 ;
      RECT 7.38 26.535 7.7 29.455 ;
      RECT 9.83 26.535 10.15 29.455 ;
      RECT 12.28 26.535 12.6 29.455 ;
      RECT 14.73 26.535 15.05 27.835 ;
      RECT 3.65 26.695 3.88 27.835 ;
      RECT 4.09 26.695 4.32 29.295 ;
      RECT 5.58 26.695 5.81 27.835 ;
      RECT 6.06 26.695 6.29 28.485 ;
      RECT 6.54 26.695 6.77 27.835 ;
      RECT 8.03 26.695 8.26 27.835 ;
      RECT 8.51 26.695 8.74 27.185 ;
      RECT 8.99 26.695 9.22 27.835 ;
      RECT 10.48 26.695 10.71 27.835 ;
      RECT 10.96 26.695 11.19 27.185 ;
      RECT 11.44 26.695 11.67 27.835 ;
      RECT 12.93 26.695 13.16 27.835 ;
      RECT 13.41 26.695 13.64 28.485 ;
      RECT 13.89 26.695 14.12 27.835 ;
      RECT 15.38 26.695 15.61 27.835 ;
      RECT 15.82 26.695 16.05 29.295 ;
      RECT 8.495 27.185 8.755 27.505 ;
      RECT 10.945 27.185 11.205 27.505 ;
      RECT 8.51 27.505 8.74 29.295 ;
      RECT 10.96 27.505 11.19 29.295 ;
      RECT 3 27.835 4.09 28.155 ;
      RECT 5.565 27.835 5.825 28.155 ;
      RECT 6.525 27.835 6.785 28.155 ;
      RECT 8.015 27.835 8.275 28.155 ;
      RECT 8.975 27.835 9.235 28.155 ;
      RECT 10.465 27.835 10.725 28.155 ;
      RECT 11.425 27.835 11.685 28.155 ;
      RECT 12.915 27.835 13.175 28.155 ;
      RECT 13.875 27.835 14.135 28.155 ;
      RECT 14.73 27.835 15.82 28.155 ;
      RECT 3 28.155 3.32 31.295 ;
      RECT 3.65 28.155 3.88 29.295 ;
      RECT 5.58 28.155 5.81 29.295 ;
      RECT 6.54 28.155 6.77 29.295 ;
      RECT 8.03 28.155 8.26 29.295 ;
      RECT 8.99 28.155 9.22 29.295 ;
      RECT 10.48 28.155 10.71 29.295 ;
      RECT 11.44 28.155 11.67 29.295 ;
      RECT 12.93 28.155 13.16 29.295 ;
      RECT 13.89 28.155 14.12 29.295 ;
      RECT 14.73 28.155 15.05 31.295 ;
      RECT 15.38 28.155 15.61 29.295 ;
      RECT 6.045 28.485 6.305 28.805 ;
      RECT 13.395 28.485 13.655 28.805 ;
      RECT 6.06 28.805 6.29 29.295 ;
      RECT 13.41 28.805 13.64 29.295 ;
      RECT 3.32 29.455 4.13 29.685 ;
      RECT 4.93 29.455 6.56 29.685 ;
      RECT 7.38 29.455 9.01 29.685 ;
      RECT 9.83 29.455 11.46 29.685 ;
      RECT 12.28 29.455 13.91 29.685 ;
      RECT 15.05 29.455 15.86 29.685 ;
      RECT 0.5 31.295 18.58 31.795 ;
      RECT 0.5 35.295 64.77 35.795 ;
      RECT 0.5 35.795 1 52.93 ;
      RECT 64.27 35.795 64.77 61.435 ;
      RECT 3 37.36 8.76 37.59 ;
      RECT 9.65 37.36 15.41 37.59 ;
      RECT 16.3 37.36 22.06 37.59 ;
      RECT 22.95 37.36 28.71 37.59 ;
      RECT 29.6 37.36 35.36 37.59 ;
      RECT 36.25 37.36 42.01 37.59 ;
      RECT 42.9 37.36 48.66 37.59 ;
      RECT 49.55 37.36 55.31 37.59 ;
      RECT 56.2 37.36 61.96 37.59 ;
      RECT 3 37.59 3.32 43.81 ;
      RECT 9.65 37.59 9.97 43.81 ;
      RECT 16.3 37.59 16.62 43.81 ;
      RECT 22.95 37.59 23.27 43.81 ;
      RECT 29.6 37.59 29.92 43.81 ;
      RECT 36.25 37.59 36.57 43.81 ;
      RECT 42.9 37.59 43.22 43.81 ;
      RECT 49.55 37.59 49.87 43.81 ;
      RECT 56.2 37.59 56.52 43.81 ;
      RECT 3.65 37.795 3.88 39.085 ;
      RECT 4.94 37.795 5.17 40.54 ;
      RECT 6.23 37.795 6.46 39.085 ;
      RECT 7.52 37.795 7.75 40.54 ;
      RECT 8.81 37.795 9.04 39.085 ;
      RECT 10.3 37.795 10.53 39.085 ;
      RECT 11.59 37.795 11.82 40.54 ;
      RECT 12.88 37.795 13.11 39.085 ;
      RECT 14.17 37.795 14.4 40.54 ;
      RECT 15.46 37.795 15.69 39.085 ;
      RECT 16.95 37.795 17.18 39.085 ;
      RECT 18.24 37.795 18.47 40.54 ;
      RECT 19.53 37.795 19.76 39.085 ;
      RECT 20.82 37.795 21.05 40.54 ;
      RECT 22.11 37.795 22.34 39.085 ;
      RECT 23.6 37.795 23.83 39.085 ;
      RECT 24.89 37.795 25.12 40.54 ;
      RECT 26.18 37.795 26.41 39.085 ;
      RECT 27.47 37.795 27.7 40.54 ;
      RECT 28.76 37.795 28.99 39.085 ;
      RECT 30.25 37.795 30.48 39.085 ;
      RECT 31.54 37.795 31.77 41.995 ;
      RECT 32.83 37.795 33.06 39.085 ;
      RECT 34.12 37.795 34.35 41.995 ;
      RECT 35.41 37.795 35.64 39.085 ;
      RECT 36.9 37.795 37.13 39.085 ;
      RECT 38.19 37.795 38.42 40.54 ;
      RECT 39.48 37.795 39.71 39.085 ;
      RECT 40.77 37.795 41 40.54 ;
      RECT 42.06 37.795 42.29 39.085 ;
      RECT 43.55 37.795 43.78 39.085 ;
      RECT 44.84 37.795 45.07 40.54 ;
      RECT 46.13 37.795 46.36 39.085 ;
      RECT 47.42 37.795 47.65 40.54 ;
      RECT 48.71 37.795 48.94 39.085 ;
      RECT 50.2 37.795 50.43 39.085 ;
      RECT 51.49 37.795 51.72 40.54 ;
      RECT 52.78 37.795 53.01 39.085 ;
      RECT 54.07 37.795 54.3 40.54 ;
      RECT 55.36 37.795 55.59 39.085 ;
      RECT 56.85 37.795 57.08 39.085 ;
      RECT 58.14 37.795 58.37 40.54 ;
      RECT 59.43 37.795 59.66 39.085 ;
      RECT 60.72 37.795 60.95 40.54 ;
      RECT 62.01 37.795 62.24 39.085 ;
      RECT 3.635 39.085 3.895 39.405 ;
      RECT 6.215 39.085 6.475 39.405 ;
      RECT 8.795 39.085 9.055 39.405 ;
      RECT 10.285 39.085 10.545 39.405 ;
      RECT 12.865 39.085 13.125 39.405 ;
      RECT 15.445 39.085 15.705 39.405 ;
      RECT 16.935 39.085 17.195 39.405 ;
      RECT 19.515 39.085 19.775 39.405 ;
      RECT 22.095 39.085 22.355 39.405 ;
      RECT 23.585 39.085 23.845 39.405 ;
      RECT 26.165 39.085 26.425 39.405 ;
      RECT 28.745 39.085 29.005 39.405 ;
      RECT 30.235 39.085 30.495 39.405 ;
      RECT 32.815 39.085 33.075 39.405 ;
      RECT 35.395 39.085 35.655 39.405 ;
      RECT 36.885 39.085 37.145 39.405 ;
      RECT 39.465 39.085 39.725 39.405 ;
      RECT 42.045 39.085 42.305 39.405 ;
      RECT 43.535 39.085 43.795 39.405 ;
      RECT 46.115 39.085 46.375 39.405 ;
      RECT 48.695 39.085 48.955 39.405 ;
      RECT 50.185 39.085 50.445 39.405 ;
      RECT 52.765 39.085 53.025 39.405 ;
      RECT 55.345 39.085 55.605 39.405 ;
      RECT 56.835 39.085 57.095 39.405 ;
      RECT 59.415 39.085 59.675 39.405 ;
      RECT 61.995 39.085 62.255 39.405 ;
      RECT 3.65 39.405 3.88 43.605 ;
      RECT 6.23 39.405 6.46 43.605 ;
      RECT 8.81 39.405 9.04 43.605 ;
      RECT 10.3 39.405 10.53 43.605 ;
      RECT 12.88 39.405 13.11 43.605 ;
      RECT 15.46 39.405 15.69 43.605 ;
      RECT 16.95 39.405 17.18 43.605 ;
      RECT 19.53 39.405 19.76 43.605 ;
      RECT 22.11 39.405 22.34 43.605 ;
      RECT 23.6 39.405 23.83 43.605 ;
      RECT 26.18 39.405 26.41 43.605 ;
      RECT 28.76 39.405 28.99 43.605 ;
      RECT 30.25 39.405 30.48 43.605 ;
      RECT 32.83 39.405 33.06 43.605 ;
      RECT 35.41 39.405 35.64 43.605 ;
      RECT 36.9 39.405 37.13 43.605 ;
      RECT 39.48 39.405 39.71 43.605 ;
      RECT 42.06 39.405 42.29 43.605 ;
      RECT 43.55 39.405 43.78 43.605 ;
      RECT 46.13 39.405 46.36 43.605 ;
      RECT 48.71 39.405 48.94 43.605 ;
      RECT 50.2 39.405 50.43 43.605 ;
      RECT 52.78 39.405 53.01 43.605 ;
      RECT 55.36 39.405 55.59 43.605 ;
      RECT 56.85 39.405 57.08 43.605 ;
      RECT 59.43 39.405 59.66 43.605 ;
      RECT 62.01 39.405 62.24 43.605 ;
      RECT 4.925 40.54 5.185 40.86 ;
      RECT 7.505 40.54 7.765 40.86 ;
      RECT 11.575 40.54 11.835 40.86 ;
      RECT 14.155 40.54 14.415 40.86 ;
      RECT 18.225 40.54 18.485 40.86 ;
      RECT 20.805 40.54 21.065 40.86 ;
      RECT 24.875 40.54 25.135 40.86 ;
      RECT 27.455 40.54 27.715 40.86 ;
      RECT 38.175 40.54 38.435 40.86 ;
      RECT 40.755 40.54 41.015 40.86 ;
      RECT 44.825 40.54 45.085 40.86 ;
      RECT 47.405 40.54 47.665 40.86 ;
      RECT 51.475 40.54 51.735 40.86 ;
      RECT 54.055 40.54 54.315 40.86 ;
      RECT 58.125 40.54 58.385 40.86 ;
      RECT 60.705 40.54 60.965 40.86 ;
      RECT 4.94 40.86 5.17 43.605 ;
      RECT 7.52 40.86 7.75 43.605 ;
      RECT 11.59 40.86 11.82 43.605 ;
      RECT 14.17 40.86 14.4 43.605 ;
      RECT 18.24 40.86 18.47 43.605 ;
      RECT 20.82 40.86 21.05 43.605 ;
      RECT 24.89 40.86 25.12 43.605 ;
      RECT 27.47 40.86 27.7 43.605 ;
      RECT 38.19 40.86 38.42 43.605 ;
      RECT 40.77 40.86 41 43.605 ;
      RECT 44.84 40.86 45.07 43.605 ;
      RECT 47.42 40.86 47.65 43.605 ;
      RECT 51.49 40.86 51.72 43.605 ;
      RECT 54.07 40.86 54.3 43.605 ;
      RECT 58.14 40.86 58.37 43.605 ;
      RECT 60.72 40.86 60.95 43.605 ;
      RECT 31.525 41.995 31.785 42.315 ;
      RECT 34.105 41.995 34.365 42.315 ;
      RECT 31.54 42.315 31.77 43.605 ;
      RECT 34.12 42.315 34.35 43.605 ;
      RECT 3 43.81 8.76 44.04 ;
      RECT 9.65 43.81 15.41 44.04 ;
      RECT 16.3 43.81 22.06 44.04 ;
      RECT 22.95 43.81 28.71 44.04 ;
      RECT 29.6 43.81 35.36 44.04 ;
      RECT 36.25 43.81 42.01 44.04 ;
      RECT 42.9 43.81 48.66 44.04 ;
      RECT 49.55 43.81 55.31 44.04 ;
      RECT 56.2 43.81 61.96 44.04 ;
      RECT 3 45.18 8.76 45.41 ;
      RECT 9.65 45.18 15.41 45.41 ;
      RECT 16.3 45.18 22.06 45.41 ;
      RECT 22.95 45.18 28.71 45.41 ;
      RECT 29.6 45.18 35.36 45.41 ;
      RECT 36.25 45.18 42.01 45.41 ;
      RECT 42.9 45.18 48.66 45.41 ;
      RECT 49.55 45.18 55.31 45.41 ;
      RECT 56.2 45.18 61.96 45.41 ;
      RECT 3 45.41 3.32 51.63 ;
      RECT 9.65 45.41 9.97 51.63 ;
      RECT 16.3 45.41 16.62 51.63 ;
      RECT 22.95 45.41 23.27 51.63 ;
      RECT 29.6 45.41 29.92 51.63 ;
      RECT 36.25 45.41 36.57 51.63 ;
      RECT 42.9 45.41 43.22 51.63 ;
      RECT 49.55 45.41 49.87 51.63 ;
      RECT 56.2 45.41 56.52 51.63 ;
      RECT 3.65 45.615 3.88 46.905 ;
      RECT 4.94 45.615 5.17 48.36 ;
      RECT 6.23 45.615 6.46 46.905 ;
      RECT 7.52 45.615 7.75 48.36 ;
      RECT 8.81 45.615 9.04 46.905 ;
      RECT 10.3 45.615 10.53 46.905 ;
      RECT 11.59 45.615 11.82 48.36 ;
      RECT 12.88 45.615 13.11 46.905 ;
      RECT 14.17 45.615 14.4 48.36 ;
      RECT 15.46 45.615 15.69 46.905 ;
      RECT 16.95 45.615 17.18 46.905 ;
      RECT 18.24 45.615 18.47 48.36 ;
      RECT 19.53 45.615 19.76 46.905 ;
      RECT 20.82 45.615 21.05 48.36 ;
      RECT 22.11 45.615 22.34 46.905 ;
      RECT 23.6 45.615 23.83 46.905 ;
      RECT 24.89 45.615 25.12 48.36 ;
      RECT 26.18 45.615 26.41 46.905 ;
      RECT 27.47 45.615 27.7 48.36 ;
      RECT 28.76 45.615 28.99 46.905 ;
      RECT 30.25 45.615 30.48 46.905 ;
      RECT 31.54 45.615 31.77 49.815 ;
      RECT 32.83 45.615 33.06 46.905 ;
      RECT 34.12 45.615 34.35 49.815 ;
      RECT 35.41 45.615 35.64 46.905 ;
      RECT 36.9 45.615 37.13 46.905 ;
      RECT 38.19 45.615 38.42 48.36 ;
      RECT 39.48 45.615 39.71 46.905 ;
      RECT 40.77 45.615 41 48.36 ;
      RECT 42.06 45.615 42.29 46.905 ;
      RECT 43.55 45.615 43.78 46.905 ;
      RECT 44.84 45.615 45.07 48.36 ;
      RECT 46.13 45.615 46.36 46.905 ;
      RECT 47.42 45.615 47.65 48.36 ;
      RECT 48.71 45.615 48.94 46.905 ;
      RECT 50.2 45.615 50.43 46.905 ;
      RECT 51.49 45.615 51.72 48.36 ;
      RECT 52.78 45.615 53.01 46.905 ;
      RECT 54.07 45.615 54.3 48.36 ;
      RECT 55.36 45.615 55.59 46.905 ;
      RECT 56.85 45.615 57.08 46.905 ;
      RECT 58.14 45.615 58.37 48.36 ;
      RECT 59.43 45.615 59.66 46.905 ;
      RECT 60.72 45.615 60.95 48.36 ;
      RECT 62.01 45.615 62.24 46.905 ;
      RECT 3.635 46.905 3.895 47.225 ;
      RECT 6.215 46.905 6.475 47.225 ;
      RECT 8.795 46.905 9.055 47.225 ;
      RECT 10.285 46.905 10.545 47.225 ;
      RECT 12.865 46.905 13.125 47.225 ;
      RECT 15.445 46.905 15.705 47.225 ;
      RECT 16.935 46.905 17.195 47.225 ;
      RECT 19.515 46.905 19.775 47.225 ;
      RECT 22.095 46.905 22.355 47.225 ;
      RECT 23.585 46.905 23.845 47.225 ;
      RECT 26.165 46.905 26.425 47.225 ;
      RECT 28.745 46.905 29.005 47.225 ;
      RECT 30.235 46.905 30.495 47.225 ;
      RECT 32.815 46.905 33.075 47.225 ;
      RECT 35.395 46.905 35.655 47.225 ;
      RECT 36.885 46.905 37.145 47.225 ;
      RECT 39.465 46.905 39.725 47.225 ;
      RECT 42.045 46.905 42.305 47.225 ;
      RECT 43.535 46.905 43.795 47.225 ;
      RECT 46.115 46.905 46.375 47.225 ;
      RECT 48.695 46.905 48.955 47.225 ;
      RECT 50.185 46.905 50.445 47.225 ;
      RECT 52.765 46.905 53.025 47.225 ;
      RECT 55.345 46.905 55.605 47.225 ;
      RECT 56.835 46.905 57.095 47.225 ;
      RECT 59.415 46.905 59.675 47.225 ;
      RECT 61.995 46.905 62.255 47.225 ;
      RECT 3.65 47.225 3.88 51.425 ;
      RECT 6.23 47.225 6.46 51.425 ;
      RECT 8.81 47.225 9.04 51.425 ;
      RECT 10.3 47.225 10.53 51.425 ;
      RECT 12.88 47.225 13.11 51.425 ;
      RECT 15.46 47.225 15.69 51.425 ;
      RECT 16.95 47.225 17.18 51.425 ;
      RECT 19.53 47.225 19.76 51.425 ;
      RECT 22.11 47.225 22.34 51.425 ;
      RECT 23.6 47.225 23.83 51.425 ;
      RECT 26.18 47.225 26.41 51.425 ;
      RECT 28.76 47.225 28.99 51.425 ;
      RECT 30.25 47.225 30.48 51.425 ;
      RECT 32.83 47.225 33.06 51.425 ;
      RECT 35.41 47.225 35.64 51.425 ;
      RECT 36.9 47.225 37.13 51.425 ;
      RECT 39.48 47.225 39.71 51.425 ;
      RECT 42.06 47.225 42.29 51.425 ;
      RECT 43.55 47.225 43.78 51.425 ;
      RECT 46.13 47.225 46.36 51.425 ;
      RECT 48.71 47.225 48.94 51.425 ;
      RECT 50.2 47.225 50.43 51.425 ;
      RECT 52.78 47.225 53.01 51.425 ;
      RECT 55.36 47.225 55.59 51.425 ;
      RECT 56.85 47.225 57.08 51.425 ;
      RECT 59.43 47.225 59.66 51.425 ;
      RECT 62.01 47.225 62.24 51.425 ;
      RECT 4.925 48.36 5.185 48.68 ;
      RECT 7.505 48.36 7.765 48.68 ;
      RECT 11.575 48.36 11.835 48.68 ;
      RECT 14.155 48.36 14.415 48.68 ;
      RECT 18.225 48.36 18.485 48.68 ;
      RECT 20.805 48.36 21.065 48.68 ;
      RECT 24.875 48.36 25.135 48.68 ;
      RECT 27.455 48.36 27.715 48.68 ;
      RECT 38.175 48.36 38.435 48.68 ;
      RECT 40.755 48.36 41.015 48.68 ;
      RECT 44.825 48.36 45.085 48.68 ;
      RECT 47.405 48.36 47.665 48.68 ;
      RECT 51.475 48.36 51.735 48.68 ;
      RECT 54.055 48.36 54.315 48.68 ;
      RECT 58.125 48.36 58.385 48.68 ;
      RECT 60.705 48.36 60.965 48.68 ;
      RECT 4.94 48.68 5.17 51.425 ;
      RECT 7.52 48.68 7.75 51.425 ;
      RECT 11.59 48.68 11.82 51.425 ;
      RECT 14.17 48.68 14.4 51.425 ;
      RECT 18.24 48.68 18.47 51.425 ;
      RECT 20.82 48.68 21.05 51.425 ;
      RECT 24.89 48.68 25.12 51.425 ;
      RECT 27.47 48.68 27.7 51.425 ;
      RECT 38.19 48.68 38.42 51.425 ;
      RECT 40.77 48.68 41 51.425 ;
      RECT 44.84 48.68 45.07 51.425 ;
      RECT 47.42 48.68 47.65 51.425 ;
      RECT 51.49 48.68 51.72 51.425 ;
      RECT 54.07 48.68 54.3 51.425 ;
      RECT 58.14 48.68 58.37 51.425 ;
      RECT 60.72 48.68 60.95 51.425 ;
      RECT 31.525 49.815 31.785 50.135 ;
      RECT 34.105 49.815 34.365 50.135 ;
      RECT 31.54 50.135 31.77 51.425 ;
      RECT 34.12 50.135 34.35 51.425 ;
      RECT 3 51.63 8.76 51.86 ;
      RECT 9.65 51.63 15.41 51.86 ;
      RECT 16.3 51.63 22.06 51.86 ;
      RECT 22.95 51.63 28.71 51.86 ;
      RECT 29.6 51.63 35.36 51.86 ;
      RECT 36.25 51.63 42.01 51.86 ;
      RECT 42.9 51.63 48.66 51.86 ;
      RECT 49.55 51.63 55.31 51.86 ;
      RECT 56.2 51.63 61.96 51.86 ;
      RECT 0.5 52.93 64.27 53.43 ;
      RECT 0.5 53.43 1 60.935 ;
      RECT 3 54.5 5.11 54.73 ;
      RECT 5.93 54.5 6.25 58.34 ;
      RECT 6.25 54.5 15.11 54.73 ;
      RECT 3 54.73 3.32 59.14 ;
      RECT 3.65 54.935 3.88 55.575 ;
      RECT 4.13 54.935 4.36 57.175 ;
      RECT 4.61 54.935 4.84 55.575 ;
      RECT 5.09 54.935 5.32 57.175 ;
      RECT 6.58 54.935 6.81 55.575 ;
      RECT 10.87 54.935 11.1 56.375 ;
      RECT 15.16 54.935 15.39 55.575 ;
      RECT 3.635 55.575 3.895 55.895 ;
      RECT 4.595 55.575 4.855 55.895 ;
      RECT 6.565 55.575 6.825 55.895 ;
      RECT 15.145 55.575 15.405 55.895 ;
      RECT 3.65 55.895 3.88 58.935 ;
      RECT 4.61 55.895 4.84 58.935 ;
      RECT 6.58 55.895 6.81 58.135 ;
      RECT 15.16 55.895 15.39 58.135 ;
      RECT 10.855 56.375 11.115 56.695 ;
      RECT 10.87 56.695 11.1 58.135 ;
      RECT 4.115 57.175 4.375 57.495 ;
      RECT 5.075 57.175 5.335 57.495 ;
      RECT 4.13 57.495 4.36 58.935 ;
      RECT 5.09 57.495 5.32 58.935 ;
      RECT 5.93 58.34 15.11 58.57 ;
      RECT 3 59.14 4.63 59.37 ;
      RECT 0.5 60.935 64.27 61.435 ;
    LAYER met2 ;
      RECT 3 3.075 27.58 3.475 ;
      RECT 3 3.725 16.08 4.125 ;
      RECT 3 4.375 27.58 4.775 ;
      RECT 9.265 15.375 10.435 16.545 ;
      RECT 12.63 15.46 24.58 16.46 ;
      RECT 12.15 15.48 12.63 16.44 ;
      RECT 3 27.145 27.58 27.545 ;
      RECT 3 27.795 16.08 28.195 ;
      RECT 3 28.445 27.58 28.845 ;
      RECT 3 39.045 76.77 39.445 ;
      RECT 3 40.5 76.77 40.9 ;
      RECT 3 41.955 76.77 42.355 ;
      RECT 3 46.865 76.77 47.265 ;
      RECT 3 48.32 76.77 48.72 ;
      RECT 3 49.775 76.77 50.175 ;
      RECT 3 55.535 76.77 55.935 ;
      RECT 3 56.335 76.77 56.735 ;
      RECT 3 57.135 76.77 57.535 ;
      RECT 3 57.935 76.77 58.335 ;
    LAYER met3 ;
      RECT 9.265 3.74 10.435 28.18 ;
  END
END kartank_core

END LIBRARY

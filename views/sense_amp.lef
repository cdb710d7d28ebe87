VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# sense_amp: written by keisense (python -m keisense sense_amp, keisense/views/lef.py)
MACRO sense_amp
  CLASS BLOCK ;
  ORIGIN 0.67 6.11 ;
  FOREIGN sense_amp 0 0 ;
  SIZE 30.51 BY 12.22 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.925 5.91 21.725 6.11 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.925 -6.11 21.725 -5.91 ;
    END
  END BLB
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.67 -0.1 0.13 0.1 ;
    END
  END SAE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.4 5.91 24.2 6.11 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.4 -6.11 24.2 -5.91 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 29.04 -0.1 29.84 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.07 -6.11 0.73 -5.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 29.81 -6.08 29.81 6.08 -0.64 6.08 -0.64 -5.78 -0.34 -5.78 -0.34 5.78 29.51 5.78 29.51 -5.78 -0.34 -5.78 -0.64 -5.78 -0.64 -6.08 ;
      RECT 6.435 5.14 7.9 5.4 ;
      RECT 20.59 4.9 28.86 5.2 ;
      RECT 5.445 4.7 8.36 4.96 ;
      RECT 3.47 4.7 5.02 4.96 ;
      RECT 21.41 4.31 23.315 4.57 ;
      POLYGON 7.015 2.38 6.435 2.38 6.435 2.895 6.275 2.895 6.275 2.38 5.415 2.38 5.415 2.82 5.255 2.82 5.255 2.38 4.435 2.38 4.435 4.52 4.275 4.52 4.275 2.38 3.47 2.38 3.47 2.12 7.015 2.12 ;
      RECT 27.41 4.105 28.6 4.365 ;
      RECT 18.255 3.925 19.86 4.185 ;
      RECT 21.75 3.87 24.92 4.13 ;
      RECT 27.155 3.665 28.3 3.925 ;
      RECT 25.55 3.665 26.11 3.925 ;
      RECT 26.33 3.665 26.76 3.925 ;
      RECT 18.03 3.485 19.085 3.745 ;
      RECT 21.18 3.43 24.425 3.69 ;
      RECT 25.575 2.095 25.785 3.465 ;
      RECT 18.07 2.56 18.28 3.305 ;
      RECT 6.76 2.635 6.97 3.305 ;
      RECT 23.065 2.245 23.275 3.25 ;
      RECT 24.175 2.095 24.385 3.25 ;
      RECT 5.74 2.56 5.95 2.99 ;
      RECT 19.09 2.56 19.3 2.99 ;
      RECT 27.195 2.095 27.405 2.84 ;
      POLYGON 19.345 2.38 18.765 2.38 18.765 2.82 18.605 2.82 18.605 2.38 16.81 2.38 16.81 2.12 19.345 2.12 ;
      RECT 22.045 2.245 22.255 2.795 ;
      RECT 28.305 2.095 28.515 2.775 ;
      RECT 21.505 2.095 21.715 2.525 ;
      RECT 22.555 2.095 22.765 2.525 ;
      RECT 26.685 2.095 26.895 2.525 ;
      RECT 20.935 2.095 21.145 2.525 ;
      POLYGON 24.43 1.915 23.79 1.915 23.79 2.355 23.63 2.355 23.63 1.915 20.89 1.915 20.89 1.655 24.43 1.655 ;
      POLYGON 28.56 1.915 27.95 1.915 27.95 2.355 27.79 2.355 27.79 1.915 26.3 1.915 26.3 2.355 26.14 2.355 26.14 1.915 24.63 1.915 24.63 1.655 28.56 1.655 ;
      RECT 0.77 1.34 8.71 1.6 ;
      RECT 12.49 0.98 17.56 1.24 ;
      RECT 18.135 0.875 20.32 1.135 ;
      RECT 23.43 0.875 27.68 1.135 ;
      POLYGON 9.41 -0.8 9.41 0.8 0.07 0.8 0.07 -0.54 0.23 -0.54 0.23 0.54 0.58 0.54 0.58 -0.54 0.74 -0.54 0.74 0.54 1.6 0.54 1.6 -0.54 1.76 -0.54 1.76 0.54 2.62 0.54 2.62 -0.54 2.78 -0.54 2.78 0.54 3.64 0.54 3.64 -0.54 3.8 -0.54 3.8 0.54 4.66 0.54 4.66 -0.54 4.82 -0.54 4.82 0.54 5.68 0.54 5.68 -0.54 5.84 -0.54 5.84 0.54 6.7 0.54 6.7 -0.54 6.86 -0.54 6.86 0.54 7.72 0.54 7.72 -0.54 7.88 -0.54 7.88 0.54 8.74 0.54 8.74 -0.54 8.9 -0.54 8.9 0.54 9.25 0.54 9.25 -0.54 8.9 -0.54 8.74 -0.54 7.88 -0.54 7.72 -0.54 6.86 -0.54 6.7 -0.54 5.84 -0.54 5.68 -0.54 4.82 -0.54 4.66 -0.54 3.8 -0.54 3.64 -0.54 2.78 -0.54 2.62 -0.54 1.76 -0.54 1.6 -0.54 0.74 -0.54 0.58 -0.54 0.23 -0.54 0.07 -0.54 0.07 -0.8 ;
      RECT 5.145 -0.3 5.355 0.3 ;
      RECT 1.065 -0.3 1.275 0.3 ;
      RECT 2.085 -0.3 2.295 0.3 ;
      RECT 3.105 -0.3 3.315 0.3 ;
      RECT 4.125 -0.3 4.335 0.3 ;
      RECT 6.165 -0.3 6.375 0.3 ;
      RECT 7.185 -0.3 7.395 0.3 ;
      RECT 8.205 -0.3 8.415 0.3 ;
      POLYGON 17.05 0.8 11.79 0.8 11.79 -0.54 11.95 -0.54 11.95 0.54 12.3 0.54 12.3 -0.54 12.46 -0.54 12.46 0.54 13.32 0.54 13.32 -0.54 13.48 -0.54 13.48 0.54 14.34 0.54 14.34 -0.54 14.5 -0.54 14.5 0.54 15.36 0.54 15.36 -0.54 15.52 -0.54 15.52 0.54 16.38 0.54 16.38 -0.54 16.54 -0.54 16.54 0.54 16.89 0.54 16.89 -0.54 16.54 -0.54 16.38 -0.54 15.52 -0.54 15.36 -0.54 14.5 -0.54 14.34 -0.54 13.48 -0.54 13.32 -0.54 12.46 -0.54 12.3 -0.54 11.95 -0.54 11.79 -0.54 11.75 -0.54 11.75 -0.8 17.05 -0.8 ;
      RECT 14.825 -0.3 15.035 0.3 ;
      RECT 15.845 -0.3 16.055 0.3 ;
      RECT 13.805 -0.3 14.015 0.3 ;
      RECT 12.785 -0.3 12.995 0.3 ;
      POLYGON 28.16 -0.695 28.16 0.695 22.7 0.695 22.7 -0.435 22.86 -0.435 22.86 0.435 23.23 0.435 23.23 -0.435 23.39 -0.435 23.39 0.435 24.29 0.435 24.29 -0.435 24.45 -0.435 24.45 0.435 25.35 0.435 25.35 -0.435 25.51 -0.435 25.51 0.435 26.41 0.435 26.41 -0.435 26.57 -0.435 26.57 0.435 27.47 0.435 27.47 -0.435 27.63 -0.435 27.63 0.435 28 0.435 28 -0.435 27.63 -0.435 27.47 -0.435 26.57 -0.435 26.41 -0.435 25.51 -0.435 25.35 -0.435 24.45 -0.435 24.29 -0.435 23.39 -0.435 23.23 -0.435 22.86 -0.435 22.7 -0.435 22.7 -0.695 ;
      RECT 26.915 -0.215 27.125 0.215 ;
      RECT 25.855 -0.215 26.065 0.215 ;
      RECT 24.795 -0.215 25.005 0.215 ;
      RECT 23.735 -0.215 23.945 0.215 ;
      POLYGON 19.89 -0.695 19.89 0.695 17.69 0.695 17.69 -0.435 17.85 -0.435 17.85 0.435 18.71 0.435 18.71 -0.435 18.87 -0.435 18.87 0.435 19.73 0.435 19.73 -0.435 18.87 -0.435 18.71 -0.435 17.85 -0.435 17.69 -0.435 17.69 -0.695 ;
      RECT 18.175 -0.215 18.385 0.215 ;
      RECT 19.195 -0.215 19.405 0.215 ;
      RECT 9.91 0.18 10.93 0.44 ;
      RECT 21.07 0.135 22.16 0.435 ;
      RECT 20.49 -0.15 20.89 0.15 ;
      RECT 10.395 -0.43 10.605 0 ;
      RECT 21.07 -0.435 22.16 -0.135 ;
      POLYGON 11.22 -0.61 11.15 -0.61 11.15 -0.17 10.99 -0.17 10.99 -0.61 10.01 -0.61 10.01 -0.17 9.85 -0.17 9.85 -0.61 9.78 -0.61 9.78 -0.87 11.22 -0.87 ;
      RECT 18.135 -1.135 20.32 -0.875 ;
      RECT 23.43 -1.135 27.68 -0.875 ;
      RECT 12.49 -1.24 17.56 -0.98 ;
      RECT 0.77 -1.6 8.71 -1.34 ;
      POLYGON 23.79 -1.915 26.14 -1.915 26.14 -2.355 26.3 -2.355 26.3 -1.915 27.79 -1.915 27.79 -2.355 27.95 -2.355 27.95 -1.915 28.56 -1.915 28.56 -1.655 20.89 -1.655 20.89 -1.915 23.63 -1.915 23.63 -2.355 23.79 -2.355 ;
      RECT 20.935 -2.525 21.145 -2.095 ;
      RECT 24.175 -3.25 24.385 -2.095 ;
      RECT 26.685 -2.525 26.895 -2.095 ;
      RECT 22.555 -2.525 22.765 -2.095 ;
      RECT 25.575 -3.465 25.785 -2.095 ;
      RECT 28.305 -2.775 28.515 -2.095 ;
      RECT 21.505 -2.525 21.715 -2.095 ;
      RECT 27.195 -2.84 27.405 -2.095 ;
      POLYGON 18.765 -2.38 19.345 -2.38 19.345 -2.12 16.81 -2.12 16.81 -2.38 18.605 -2.38 18.605 -2.82 18.765 -2.82 ;
      POLYGON 4.435 -2.38 5.255 -2.38 5.255 -2.82 5.415 -2.82 5.415 -2.38 6.275 -2.38 6.275 -2.895 6.435 -2.895 6.435 -2.38 7.015 -2.38 7.015 -2.12 4.205 -2.12 4.205 -2.38 4.275 -2.38 4.275 -4.52 4.435 -4.52 ;
      RECT 22.045 -2.795 22.255 -2.245 ;
      RECT 23.065 -3.25 23.275 -2.245 ;
      RECT 18.07 -3.305 18.28 -2.56 ;
      RECT 19.09 -2.99 19.3 -2.56 ;
      RECT 5.74 -2.99 5.95 -2.56 ;
      RECT 6.76 -3.305 6.97 -2.635 ;
      RECT 20.03 -3.69 24.425 -3.43 ;
      RECT 18.03 -3.745 19.085 -3.485 ;
      RECT 26.33 -3.925 26.76 -3.665 ;
      RECT 27.155 -3.925 28.3 -3.665 ;
      RECT 25.55 -3.925 26.11 -3.665 ;
      RECT 21.75 -4.13 24.92 -3.87 ;
      RECT 18.255 -4.185 19.86 -3.925 ;
      RECT 27.41 -4.365 28.6 -4.105 ;
      RECT 21.41 -4.57 23.315 -4.31 ;
      RECT 3.47 -4.96 5.02 -4.7 ;
      RECT 5.445 -4.96 8.36 -4.7 ;
      RECT 20.59 -5.2 28.86 -4.9 ;
      RECT 5.31 -5.4 6.785 -5.14 ;
    LAYER Metal2 ;
      RECT 23.755 5.375 23.955 5.91 ;
      RECT 20.995 5.375 21.195 5.91 ;
      RECT 10.415 1.235 10.615 5.665 ;
      RECT 4.435 2.155 4.635 5.665 ;
      POLYGON 7.855 5.17 7.9 5.17 7.9 5.37 7.61 5.37 7.61 5.17 7.655 5.17 7.655 4.455 7.855 4.455 ;
      POLYGON 25.84 3.895 25.795 3.895 25.795 5.205 25.595 5.205 25.595 3.895 25.55 3.895 25.55 3.695 25.84 3.695 ;
      RECT 20.075 3.995 20.275 5.205 ;
      POLYGON 24 1.885 23.955 1.885 23.955 4.95 24 4.95 24 5.15 23.71 5.15 23.71 4.95 23.755 4.95 23.755 1.885 23.71 1.885 23.71 1.685 24 1.685 ;
      RECT 6.765 3.015 6.965 4.975 ;
      POLYGON 3.715 4.73 3.76 4.73 3.76 4.93 3.47 4.93 3.47 4.73 3.515 4.73 3.515 3.995 3.715 3.995 ;
      POLYGON 8.315 4.73 8.36 4.73 8.36 4.93 8.07 4.93 8.07 4.73 8.115 4.73 8.115 3.995 8.315 3.995 ;
      POLYGON 10.2 0.41 10.155 0.41 10.155 4.745 9.955 4.745 9.955 0.41 9.91 0.41 9.91 0.21 10.2 0.21 ;
      RECT 23.07 2.96 23.27 4.585 ;
      POLYGON 21.655 4.34 21.7 4.34 21.7 4.54 21.41 4.54 21.41 4.34 21.455 4.34 21.455 3.075 21.655 3.075 ;
      POLYGON 28.14 3.895 28.095 3.895 28.095 4.415 27.895 4.415 27.895 3.895 27.85 3.895 27.85 3.695 28.14 3.695 ;
      POLYGON 28.555 4.135 28.6 4.135 28.6 4.335 28.31 4.335 28.31 4.135 28.355 4.135 28.355 3.535 28.555 3.535 ;
      POLYGON 2.795 1.37 2.84 1.37 2.84 1.57 2.795 1.57 2.795 4.285 2.595 4.285 2.595 1.57 2.55 1.57 2.55 1.37 2.595 1.37 2.595 1.235 2.795 1.235 ;
      RECT 11.795 1.235 11.995 4.285 ;
      POLYGON 18.94 3.715 18.895 3.715 18.895 4.285 18.695 4.285 18.695 3.715 18.65 3.715 18.65 3.515 18.94 3.515 ;
      POLYGON 17.055 -2.35 17.1 -2.35 17.1 -2.15 17.055 -2.15 17.055 2.15 17.1 2.15 17.1 2.35 17.055 2.35 17.055 4.285 16.855 4.285 16.855 2.35 16.81 2.35 16.81 2.15 16.855 2.15 16.855 -2.15 16.81 -2.15 16.81 -2.35 16.855 -2.35 16.855 -4.285 17.055 -4.285 ;
      POLYGON 22.575 3.46 22.62 3.46 22.62 3.66 22.575 3.66 22.575 4.18 22.375 4.18 22.375 3.66 22.33 3.66 22.33 3.46 22.375 3.46 22.375 3.075 22.575 3.075 ;
      POLYGON 19.815 3.955 19.86 3.955 19.86 4.155 19.57 4.155 19.57 3.955 19.615 3.955 19.615 3.435 19.815 3.435 ;
      POLYGON 24.875 3.9 24.92 3.9 24.92 4.1 24.63 4.1 24.63 3.9 24.675 3.9 24.675 3.075 24.875 3.075 ;
      RECT 27.2 2.55 27.4 3.94 ;
      POLYGON 26.715 3.695 26.76 3.695 26.76 3.895 26.47 3.895 26.47 3.695 26.515 3.695 26.515 3.075 26.715 3.075 ;
      RECT 18.075 3.015 18.275 3.76 ;
      RECT 24.18 2.96 24.38 3.705 ;
      POLYGON 6.205 2.805 6.015 2.805 6.015 3.365 5.815 3.365 5.815 2.805 5.485 2.805 5.485 2.605 6.205 2.605 ;
      POLYGON 21.755 2.34 21.195 2.34 21.195 2.905 20.995 2.905 20.995 2.34 20.895 2.34 20.895 2.14 21.755 2.14 ;
      POLYGON 3.76 2.35 3.715 2.35 3.715 2.87 3.515 2.87 3.515 2.35 3.47 2.35 3.47 2.15 3.76 2.15 ;
      POLYGON 19.355 2.605 19.555 2.605 19.555 2.805 18.835 2.805 18.835 2.605 19.155 2.605 19.155 2.155 19.355 2.155 ;
      RECT 21.79 2.55 22.51 2.75 ;
      POLYGON 28.77 2.34 28.555 2.34 28.555 2.445 28.355 2.445 28.355 2.34 28.05 2.34 28.05 2.14 28.77 2.14 ;
      POLYGON 24.92 1.885 24.875 1.885 24.875 2.405 24.675 2.405 24.675 1.885 24.63 1.885 24.63 1.685 24.92 1.685 ;
      POLYGON 26.715 2.14 27.15 2.14 27.15 2.34 26.43 2.34 26.43 2.14 26.515 2.14 26.515 1.695 26.715 1.695 ;
      POLYGON 25.84 0.665 25.795 0.665 25.795 2.14 26.04 2.14 26.04 2.34 25.32 2.34 25.32 2.14 25.595 2.14 25.595 0.665 25.55 0.665 25.55 0.465 25.84 0.465 ;
      POLYGON 22.575 2.14 23.02 2.14 23.02 2.34 22.3 2.34 22.3 2.14 22.375 2.14 22.375 1.235 22.575 1.235 ;
      POLYGON 27.68 1.105 27.635 1.105 27.635 1.985 27.435 1.985 27.435 1.105 27.39 1.105 27.39 0.905 27.68 0.905 ;
      POLYGON 13.035 0.385 15.805 0.385 15.805 -0.145 16.095 -0.145 16.095 0.675 15.675 0.675 15.675 1.985 15.475 1.985 15.475 0.675 12.745 0.675 12.745 -0.145 13.035 -0.145 ;
      POLYGON 24.415 -1.885 24.46 -1.885 24.46 -1.685 24.415 -1.685 24.415 1.985 24.215 1.985 24.215 -1.685 24.17 -1.685 24.17 -1.885 24.215 -1.885 24.215 -1.985 24.415 -1.985 ;
      POLYGON 20.32 1.105 20.275 1.105 20.275 1.985 20.075 1.985 20.075 1.105 20.03 1.105 20.03 0.905 20.32 0.905 ;
      POLYGON 17.515 1.01 17.56 1.01 17.56 1.21 17.27 1.21 17.27 1.01 17.315 1.01 17.315 0.49 17.515 0.49 ;
      RECT 24.755 -0.145 25.045 1.15 ;
      RECT 18.135 -0.145 18.425 1.15 ;
      RECT 23.695 -0.145 23.985 1.15 ;
      POLYGON 22.16 0.385 22.115 0.385 22.115 1.065 21.915 1.065 21.915 0.385 21.87 0.385 21.87 0.185 22.16 0.185 ;
      POLYGON 1.315 0.385 4.085 0.385 4.085 -0.145 4.375 -0.145 4.375 0.385 6.125 0.385 6.125 -0.145 6.415 -0.145 6.415 0.385 7.145 0.385 7.145 -0.145 7.435 -0.145 7.435 0.385 8.455 0.385 8.455 0.675 7.855 0.675 7.855 1.065 7.655 1.065 7.655 0.675 1.025 0.675 1.025 -0.145 1.315 -0.145 ;
      POLYGON 9.235 0.57 9.28 0.57 9.28 0.77 8.99 0.77 8.99 0.57 9.035 0.57 9.035 0.05 9.235 0.05 ;
      POLYGON 20.735 -0.1 20.78 -0.1 20.78 0.1 20.735 0.1 20.735 0.62 20.535 0.62 20.535 0.1 20.49 0.1 20.49 -0.1 20.535 -0.1 20.535 -0.145 20.735 -0.145 ;
      POLYGON 10.86 -0.185 10.615 -0.185 10.615 0.605 10.415 0.605 10.415 -0.185 10.14 -0.185 10.14 -0.385 10.86 -0.385 ;
      RECT 25.815 -1.15 26.105 0.145 ;
      RECT 26.875 -1.15 27.165 0.145 ;
      RECT -0.165 0.1 0.035 0.145 ;
      POLYGON 15.675 -0.675 16.095 -0.675 16.095 -0.385 15.075 -0.385 15.075 0.145 14.785 0.145 14.785 -0.385 14.055 -0.385 14.055 0.145 13.765 0.145 13.765 -0.385 12.745 -0.385 12.745 -0.675 15.475 -0.675 15.475 -1.985 15.675 -1.985 ;
      RECT 19.155 -1.15 19.445 0.145 ;
      POLYGON 7.855 -0.675 8.455 -0.675 8.455 0.145 8.165 0.145 8.165 -0.385 5.395 -0.385 5.395 0.145 5.105 0.145 5.105 -0.385 3.355 -0.385 3.355 0.145 3.065 0.145 3.065 -0.385 2.335 -0.385 2.335 0.145 2.045 0.145 2.045 -0.385 1.025 -0.385 1.025 -0.675 7.655 -0.675 7.655 -1.065 7.855 -1.065 ;
      RECT 29.275 0.1 29.475 0.145 ;
      POLYGON 18.94 -0.465 18.895 -0.465 18.895 0.055 18.695 0.055 18.695 -0.465 18.65 -0.465 18.65 -0.665 18.94 -0.665 ;
      POLYGON 22.115 -0.385 22.16 -0.385 22.16 -0.185 21.87 -0.185 21.87 -0.385 21.915 -0.385 21.915 -1.065 22.115 -1.065 ;
      POLYGON 17.56 -1.01 17.515 -1.01 17.515 -0.49 17.315 -0.49 17.315 -1.01 17.27 -1.01 17.27 -1.21 17.56 -1.21 ;
      POLYGON 11.995 -0.77 12.04 -0.77 12.04 -0.57 11.75 -0.57 11.75 -0.77 11.795 -0.77 11.795 -4.285 11.995 -4.285 ;
      POLYGON 10.615 -0.84 10.66 -0.84 10.66 -0.64 10.37 -0.64 10.37 -0.84 10.415 -0.84 10.415 -5.665 10.615 -5.665 ;
      POLYGON 27.635 -1.105 27.68 -1.105 27.68 -0.905 27.39 -0.905 27.39 -1.105 27.435 -1.105 27.435 -1.985 27.635 -1.985 ;
      POLYGON 20.275 -1.105 20.32 -1.105 20.32 -0.905 20.03 -0.905 20.03 -1.105 20.075 -1.105 20.075 -1.985 20.275 -1.985 ;
      POLYGON 23.02 -2.14 22.575 -2.14 22.575 -1.235 22.375 -1.235 22.375 -2.14 22.3 -2.14 22.3 -2.34 23.02 -2.34 ;
      POLYGON 2.795 -1.57 2.84 -1.57 2.84 -1.37 2.795 -1.37 2.795 -1.235 2.595 -1.235 2.595 -1.37 2.55 -1.37 2.55 -1.57 2.595 -1.57 2.595 -4.285 2.795 -4.285 ;
      POLYGON 24 -4.95 23.955 -4.95 23.955 -1.695 23.755 -1.695 23.755 -4.95 23.71 -4.95 23.71 -5.15 24 -5.15 ;
      POLYGON 27.15 -2.14 26.715 -2.14 26.715 -1.695 26.515 -1.695 26.515 -2.14 26.43 -2.14 26.43 -2.34 27.15 -2.34 ;
      POLYGON 28.555 -2.34 28.77 -2.34 28.77 -2.14 28.05 -2.14 28.05 -2.34 28.355 -2.34 28.355 -2.445 28.555 -2.445 ;
      POLYGON 21.195 -2.34 21.755 -2.34 21.755 -2.14 20.895 -2.14 20.895 -2.34 20.995 -2.34 20.995 -2.905 21.195 -2.905 ;
      POLYGON 25.795 -2.34 26.04 -2.34 26.04 -2.14 25.32 -2.14 25.32 -2.34 25.595 -2.34 25.595 -2.905 25.795 -2.905 ;
      POLYGON 4.68 -5.83 4.635 -5.83 4.635 -2.35 4.68 -2.35 4.68 -2.15 4.39 -2.15 4.39 -2.35 4.435 -2.35 4.435 -5.83 4.39 -5.83 4.39 -6.03 4.68 -6.03 ;
      POLYGON 19.555 -2.605 19.355 -2.605 19.355 -2.155 19.155 -2.155 19.155 -2.605 18.835 -2.605 18.835 -2.805 19.555 -2.805 ;
      RECT 21.79 -2.75 22.51 -2.55 ;
      RECT 27.2 -3.94 27.4 -2.55 ;
      POLYGON 6.015 -2.805 6.205 -2.805 6.205 -2.605 5.485 -2.605 5.485 -2.805 5.815 -2.805 5.815 -3.365 6.015 -3.365 ;
      RECT 24.18 -3.705 24.38 -2.96 ;
      RECT 23.07 -4.585 23.27 -2.96 ;
      RECT 6.765 -4.975 6.965 -3.015 ;
      RECT 18.075 -3.76 18.275 -3.015 ;
      RECT 22.375 -3.825 22.575 -3.075 ;
      POLYGON 26.76 -3.695 26.715 -3.695 26.715 -3.075 26.515 -3.075 26.515 -3.695 26.47 -3.695 26.47 -3.895 26.76 -3.895 ;
      POLYGON 21.7 -4.34 21.655 -4.34 21.655 -3.075 21.455 -3.075 21.455 -4.34 21.41 -4.34 21.41 -4.54 21.7 -4.54 ;
      POLYGON 24.92 -3.9 24.875 -3.9 24.875 -3.075 24.675 -3.075 24.675 -3.9 24.63 -3.9 24.63 -4.1 24.92 -4.1 ;
      POLYGON 19.86 -3.955 19.815 -3.955 19.815 -3.435 19.615 -3.435 19.615 -3.955 19.57 -3.955 19.57 -4.155 19.86 -4.155 ;
      POLYGON 20.275 -3.66 20.32 -3.66 20.32 -3.46 20.03 -3.46 20.03 -3.66 20.075 -3.66 20.075 -5.205 20.275 -5.205 ;
      POLYGON 18.895 -3.715 18.94 -3.715 18.94 -3.515 18.65 -3.515 18.65 -3.715 18.695 -3.715 18.695 -4.285 18.895 -4.285 ;
      POLYGON 28.6 -4.135 28.555 -4.135 28.555 -3.535 28.355 -3.535 28.355 -4.135 28.31 -4.135 28.31 -4.335 28.6 -4.335 ;
      POLYGON 28.095 -3.895 28.14 -3.895 28.14 -3.695 27.85 -3.695 27.85 -3.895 27.895 -3.895 27.895 -4.415 28.095 -4.415 ;
      POLYGON 25.795 -3.895 25.84 -3.895 25.84 -3.695 25.55 -3.695 25.55 -3.895 25.595 -3.895 25.595 -5.205 25.795 -5.205 ;
      POLYGON 8.36 -4.73 8.315 -4.73 8.315 -3.995 8.115 -3.995 8.115 -4.73 8.07 -4.73 8.07 -4.93 8.36 -4.93 ;
      POLYGON 3.76 -4.73 3.715 -4.73 3.715 -3.995 3.515 -3.995 3.515 -4.73 3.47 -4.73 3.47 -4.93 3.76 -4.93 ;
      POLYGON 5.6 -5.17 5.555 -5.17 5.555 -4.455 5.355 -4.455 5.355 -5.17 5.31 -5.17 5.31 -5.37 5.6 -5.37 ;
      RECT 23.755 -5.91 23.955 -5.375 ;
      RECT 20.995 -5.91 21.195 -5.375 ;
      RECT -0.07 -5.91 0.73 -5.81 ;
      RECT -0.165 -0.145 0.035 -0.1 ;
      RECT 29.275 -0.145 29.475 -0.1 ;
    LAYER Metal3 ;
      RECT 4.39 5.42 10.66 5.62 ;
      RECT 20.49 5.42 21.24 5.62 ;
      RECT 23.25 5.42 24 5.62 ;
      RECT 7.61 4.96 25.84 5.16 ;
      RECT 22.33 4.5 25.84 4.7 ;
      RECT 4.85 4.5 5.6 4.7 ;
      RECT 7.61 4.5 10.2 4.7 ;
      RECT 18.65 4.04 28.14 4.24 ;
      RECT 2.55 4.04 3.76 4.24 ;
      RECT 7.61 4.04 8.36 4.24 ;
      RECT 10.37 4.04 17.1 4.24 ;
      RECT 19.57 3.58 28.6 3.78 ;
      RECT 24.17 3.12 26.76 3.32 ;
      RECT 22.33 3.12 23.08 3.32 ;
      RECT 5.77 3.12 21.7 3.32 ;
      RECT 20.49 2.66 21.24 2.86 ;
      RECT 19.11 2.2 28.6 2.4 ;
      RECT 9.45 2.2 10.2 2.4 ;
      RECT 3.47 2.2 4.68 2.4 ;
      RECT 25.55 1.74 26.76 1.94 ;
      RECT 23.71 1.74 24.92 1.94 ;
      RECT 15.43 1.74 20.32 1.94 ;
      RECT 27.39 1.74 28.14 1.94 ;
      RECT 2.55 1.28 22.62 1.48 ;
      RECT 24.63 1.28 25.84 1.48 ;
      RECT 7.61 0.82 25.84 1.02 ;
      RECT 24.17 0.36 25.38 0.56 ;
      RECT 8.99 0.36 10.66 0.56 ;
      RECT -0.21 -0.1 24.46 0.1 ;
      RECT 25.09 -0.1 29.52 0.1 ;
      RECT 24.17 -0.56 25.38 -0.36 ;
      RECT 16.81 -0.56 18.94 -0.36 ;
      RECT 7.61 -1.02 25.84 -0.82 ;
      RECT 2.55 -1.48 22.62 -1.28 ;
      RECT 25.55 -1.94 26.76 -1.74 ;
      RECT 23.71 -1.94 24.92 -1.74 ;
      RECT 15.43 -1.94 20.32 -1.74 ;
      RECT 27.39 -1.94 28.14 -1.74 ;
      RECT 19.11 -2.4 28.6 -2.2 ;
      RECT 3.47 -2.4 4.68 -2.2 ;
      RECT 9.45 -2.4 10.2 -2.2 ;
      RECT 24.63 -2.86 25.84 -2.66 ;
      RECT 20.49 -2.86 21.24 -2.66 ;
      RECT 22.33 -3.32 23.08 -3.12 ;
      RECT 5.77 -3.32 21.7 -3.12 ;
      RECT 24.17 -3.32 26.76 -3.12 ;
      RECT 19.57 -3.78 28.6 -3.58 ;
      RECT 18.65 -4.24 28.14 -4.04 ;
      RECT 10.37 -4.24 17.1 -4.04 ;
      RECT 2.55 -4.24 3.76 -4.04 ;
      RECT 7.61 -4.24 8.36 -4.04 ;
      RECT 22.33 -4.7 25.84 -4.5 ;
      RECT 4.85 -4.7 5.6 -4.5 ;
      RECT 7.61 -5.16 25.84 -4.96 ;
      RECT 23.25 -5.62 24 -5.42 ;
      RECT 4.39 -5.62 10.66 -5.42 ;
      RECT 20.49 -5.62 21.24 -5.42 ;
    LAYER Metal4 ;
      RECT 20.535 2.615 20.735 5.665 ;
      RECT 23.295 2.155 23.495 5.665 ;
      RECT 7.655 -5.205 7.855 5.205 ;
      RECT 22.375 -5.205 22.575 5.205 ;
      RECT 4.895 -4.745 5.095 4.745 ;
      RECT 19.615 1.695 19.815 3.825 ;
      RECT 27.895 1.695 28.095 3.825 ;
      RECT 24.215 -3.365 24.415 3.365 ;
      RECT 9.495 -2.445 9.695 2.445 ;
      RECT 3.975 -2.445 4.175 2.445 ;
      RECT 25.595 0.775 25.795 1.985 ;
      RECT 24.675 -2.905 24.875 1.525 ;
      RECT 25.135 -0.605 25.335 0.605 ;
      RECT 25.595 -1.985 25.795 -0.775 ;
      RECT 27.895 -3.825 28.095 -1.695 ;
      RECT 19.615 -3.825 19.815 -1.695 ;
      RECT 23.295 -5.665 23.495 -2.155 ;
      RECT 20.535 -5.665 20.735 -2.615 ;
  END
END sense_amp

END LIBRARY

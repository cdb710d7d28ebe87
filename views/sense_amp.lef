VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# sense_amp: written by keisense (python -m keisense sense_amp, keisense/views/lef.py)
MACRO sense_amp
  CLASS BLOCK ;
  ORIGIN 0.67 5.875 ;
  FOREIGN sense_amp 0 0 ;
  SIZE 32.155 BY 11.75 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.235 12.79 1.495 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 -1.495 12.79 -1.235 ;
    END
  END BLB
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.44 -4.305 19.585 -4.045 ;
    END
  END SAE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.07 2.495 22.5 2.785 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.07 -2.785 22.5 -2.495 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 23.705 4.665 30.505 4.965 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.64 -5.845 31.455 -5.545 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 31.455 5.845 -0.64 5.845 -0.64 -5.545 -0.34 -5.545 -0.34 5.545 31.155 5.545 31.155 -5.545 31.455 -5.545 ;
      RECT 21.07 4.045 23.54 4.305 ;
      RECT 26.47 3.81 26.965 4.07 ;
      RECT 15.89 3.765 17.47 4.025 ;
      RECT 25.025 3.685 25.885 3.945 ;
      POLYGON 21.96 2.735 21.865 2.735 21.865 3.605 21.96 3.605 21.96 3.865 20.49 3.865 20.49 3.605 21.705 3.605 21.705 2.735 21.61 2.735 21.61 2.475 21.96 2.475 ;
      POLYGON 26.71 2.5 26.615 2.5 26.615 3.37 28.14 3.37 28.14 3.63 26.36 3.63 26.36 3.37 26.455 3.37 26.455 2.5 26.36 2.5 26.36 2.24 26.71 2.24 ;
      POLYGON 17.865 3.585 16.725 3.585 16.725 2.275 16.885 2.275 16.885 3.325 17.705 3.325 17.705 2.275 16.885 2.275 16.725 2.275 15.89 2.275 15.89 2.015 17.865 2.015 ;
      RECT 29.625 3.3 29.98 3.56 ;
      POLYGON 25.63 2.375 25.535 2.375 25.535 3.245 25.63 3.245 25.63 3.505 24.17 3.505 24.17 3.245 25.375 3.245 25.375 2.375 25.28 2.375 25.28 2.115 25.63 2.115 ;
      RECT 28.555 3.225 29.06 3.485 ;
      RECT 21.11 2.955 21.32 3.385 ;
      RECT 22.25 2.955 22.46 3.385 ;
      RECT 26.94 2.72 27.15 3.15 ;
      POLYGON 29.72 1.99 29.625 1.99 29.625 2.86 30.9 2.86 30.9 3.12 29.37 3.12 29.37 2.86 29.465 2.86 29.465 1.99 29.37 1.99 29.37 1.73 29.72 1.73 ;
      POLYGON 29.19 1.915 29.095 1.915 29.095 2.785 29.19 2.785 29.19 3.045 28.84 3.045 28.84 2.785 28.935 2.785 28.935 1.915 27.39 1.915 27.39 1.655 29.19 1.655 ;
      RECT 24.78 2.595 24.99 3.025 ;
      RECT 25.92 2.595 26.13 3.025 ;
      RECT 29.95 2.21 30.16 2.64 ;
      RECT 28.34 2.135 28.55 2.565 ;
      RECT 21.07 2.035 23.08 2.295 ;
      RECT 23.71 1.675 25.885 1.935 ;
      RECT 12.79 1.235 12.96 1.495 ;
      RECT 21.07 0.875 23.08 1.135 ;
      RECT 24.17 0.875 29.315 1.135 ;
      RECT 15.365 0.875 19.4 1.135 ;
      RECT 13.49 0.875 14.8 1.135 ;
      POLYGON 13.49 -0.695 13.49 -0.215 13.515 -0.215 13.515 0.215 13.49 0.215 13.49 0.695 0.07 0.695 0.07 -0.435 0.23 -0.435 0.23 0.435 0.58 0.435 0.58 -0.435 0.74 -0.435 0.74 0.435 1.6 0.435 1.6 -0.435 1.76 -0.435 1.76 0.435 2.62 0.435 2.62 -0.435 2.78 -0.435 2.78 0.435 3.64 0.435 3.64 -0.435 3.8 -0.435 3.8 0.435 4.66 0.435 4.66 -0.435 4.82 -0.435 4.82 0.435 5.68 0.435 5.68 -0.435 5.84 -0.435 5.84 0.435 6.7 0.435 6.7 -0.435 6.86 -0.435 6.86 0.435 7.72 0.435 7.72 -0.435 7.88 -0.435 7.88 0.435 8.74 0.435 8.74 -0.435 8.9 -0.435 8.9 0.435 9.76 0.435 9.76 -0.435 9.92 -0.435 9.92 0.435 10.78 0.435 10.78 -0.435 10.94 -0.435 10.94 0.435 11.8 0.435 11.8 -0.435 11.96 -0.435 11.96 0.435 12.82 0.435 12.82 -0.435 12.98 -0.435 12.98 0.435 13.33 0.435 13.33 0.215 13.305 0.215 13.305 -0.215 13.33 -0.215 13.33 -0.435 12.98 -0.435 12.82 -0.435 11.96 -0.435 11.8 -0.435 10.94 -0.435 10.78 -0.435 9.92 -0.435 9.76 -0.435 8.9 -0.435 8.74 -0.435 7.88 -0.435 7.72 -0.435 6.86 -0.435 6.7 -0.435 5.84 -0.435 5.68 -0.435 4.82 -0.435 4.66 -0.435 3.8 -0.435 3.64 -0.435 2.78 -0.435 2.62 -0.435 1.76 -0.435 1.6 -0.435 0.74 -0.435 0.58 -0.435 0.23 -0.435 0.07 -0.435 0.07 -0.695 ;
      RECT 5.145 -0.215 5.355 0.215 ;
      RECT 3.105 -0.215 3.315 0.215 ;
      RECT 7.185 -0.215 7.395 0.215 ;
      RECT 4.125 -0.215 4.335 0.215 ;
      RECT 8.205 -0.215 8.415 0.215 ;
      RECT 6.165 -0.215 6.375 0.215 ;
      RECT 9.225 -0.215 9.435 0.215 ;
      RECT 10.245 -0.215 10.455 0.215 ;
      RECT 11.265 -0.215 11.475 0.215 ;
      RECT 12.285 -0.215 12.495 0.215 ;
      RECT 1.065 -0.215 1.275 0.215 ;
      RECT 2.085 -0.215 2.295 0.215 ;
      POLYGON 14.095 -0.435 14 -0.435 14 0.435 14.34 0.435 14.34 0.695 13.745 0.695 13.745 0.435 13.84 0.435 13.84 -0.435 13.745 -0.435 13.745 -0.695 14.095 -0.695 ;
      POLYGON 23.005 -0.695 23.005 0.695 20.565 0.695 20.565 -0.435 20.725 -0.435 20.725 0.435 21.705 0.435 21.705 -0.435 21.865 -0.435 21.865 0.435 22.845 0.435 22.845 -0.435 21.865 -0.435 21.705 -0.435 20.725 -0.435 20.565 -0.435 19.925 -0.435 19.925 0.435 20.32 0.435 20.32 0.695 14.665 0.695 14.665 -0.435 14.825 -0.435 14.825 0.435 15.175 0.435 15.175 -0.435 15.335 -0.435 15.335 0.435 16.195 0.435 16.195 -0.435 16.355 -0.435 16.355 0.435 17.215 0.435 17.215 -0.435 17.375 -0.435 17.375 0.435 18.235 0.435 18.235 -0.435 18.395 -0.435 18.395 0.435 19.255 0.435 19.255 -0.435 19.415 -0.435 19.415 0.435 19.765 0.435 19.765 -0.435 19.415 -0.435 19.255 -0.435 18.395 -0.435 18.235 -0.435 17.375 -0.435 17.215 -0.435 16.355 -0.435 16.195 -0.435 15.335 -0.435 15.175 -0.435 14.825 -0.435 14.665 -0.435 14.665 -0.695 ;
      RECT 15.66 -0.215 15.87 0.215 ;
      RECT 16.68 -0.215 16.89 0.215 ;
      RECT 17.7 -0.215 17.91 0.215 ;
      RECT 18.72 -0.215 18.93 0.215 ;
      RECT 22.25 -0.215 22.46 0.215 ;
      RECT 21.11 -0.215 21.32 0.215 ;
      POLYGON 30.135 -0.695 30.135 0.695 24.075 0.695 24.075 -0.435 24.235 -0.435 24.235 0.435 24.665 0.435 24.665 -0.435 24.825 -0.435 24.825 0.435 25.845 0.435 25.845 -0.435 26.005 -0.435 26.005 0.435 27.025 0.435 27.025 -0.435 27.185 -0.435 27.185 0.435 28.205 0.435 28.205 -0.435 28.365 -0.435 28.365 0.435 29.385 0.435 29.385 -0.435 29.545 -0.435 29.545 0.435 29.975 0.435 29.975 -0.435 29.545 -0.435 29.385 -0.435 28.365 -0.435 28.205 -0.435 27.185 -0.435 27.025 -0.435 26.005 -0.435 25.845 -0.435 24.825 -0.435 24.665 -0.435 24.235 -0.435 24.075 -0.435 24.075 -0.695 ;
      RECT 28.77 -0.215 28.98 0.215 ;
      RECT 27.59 -0.215 27.8 0.215 ;
      RECT 26.41 -0.215 26.62 0.215 ;
      RECT 25.23 -0.215 25.44 0.215 ;
      RECT 21.07 -1.135 23.08 -0.875 ;
      RECT 15.365 -1.135 19.4 -0.875 ;
      RECT 24.17 -1.135 29.315 -0.875 ;
      RECT 12.79 -1.495 12.96 -1.235 ;
      RECT 23.71 -1.935 25.885 -1.675 ;
      RECT 28.525 -1.935 29.98 -1.675 ;
      POLYGON 17.865 -3.585 17.865 -2.015 16.725 -2.015 16.725 -3.325 16.885 -3.325 16.885 -2.275 17.705 -2.275 17.705 -3.325 16.885 -3.325 16.725 -3.325 16.725 -3.585 ;
      RECT 21.07 -2.295 23.08 -2.035 ;
      RECT 18.44 -2.295 20.78 -2.035 ;
      POLYGON 28.62 -4.095 28.525 -4.095 28.525 -2.375 28.62 -2.375 28.62 -2.115 27.39 -2.115 27.39 -2.375 28.365 -2.375 28.365 -4.095 28.27 -4.095 28.27 -4.355 28.62 -4.355 ;
      POLYGON 26.71 -3.37 26.615 -3.37 26.615 -2.5 26.71 -2.5 26.71 -2.375 26.76 -2.375 26.76 -2.115 25.28 -2.115 25.28 -2.375 25.375 -2.375 25.375 -3.245 25.28 -3.245 25.28 -3.505 25.63 -3.505 25.63 -3.245 25.535 -3.245 25.535 -2.375 26.36 -2.375 26.36 -2.5 26.455 -2.5 26.455 -3.37 26.36 -3.37 26.36 -3.63 26.71 -3.63 ;
      POLYGON 21.96 -3.605 21.865 -3.605 21.865 -2.735 21.96 -2.735 21.96 -2.475 21.61 -2.475 21.61 -2.735 21.705 -2.735 21.705 -3.605 20.49 -3.605 20.49 -3.865 21.96 -3.865 ;
      POLYGON 19.33 -3.605 19.235 -3.605 19.235 -2.735 20.32 -2.735 20.32 -2.475 18.98 -2.475 18.98 -2.735 19.075 -2.735 19.075 -3.605 18.98 -3.605 18.98 -3.865 19.33 -3.865 ;
      RECT 25.92 -3.025 26.13 -2.595 ;
      RECT 24.78 -3.025 24.99 -2.595 ;
      RECT 28.85 -3.875 29.06 -2.595 ;
      RECT 26.94 -3.15 27.15 -2.72 ;
      RECT 19.62 -3.385 19.83 -2.955 ;
      RECT 21.11 -3.385 21.32 -2.955 ;
      RECT 22.25 -3.385 22.46 -2.955 ;
      RECT 18.48 -3.385 18.69 -2.955 ;
      RECT 24.63 -3.945 25.885 -3.685 ;
      RECT 15.89 -4.025 17.47 -3.765 ;
      RECT 26.47 -4.07 26.965 -3.81 ;
      RECT 21.07 -4.305 23.54 -4.045 ;
      RECT 19.585 -4.305 20.78 -4.045 ;
      RECT 23.705 -4.965 30.505 -4.665 ;
    LAYER Metal2 ;
      POLYGON 20.78 3.835 20.735 3.835 20.735 5.595 20.78 5.595 20.78 5.795 20.49 5.795 20.49 5.595 20.535 5.595 20.535 3.835 20.49 3.835 20.49 3.635 20.78 3.635 ;
      POLYGON 25.84 3.915 25.795 3.915 25.795 5.205 25.595 5.205 25.595 3.915 25.55 3.915 25.55 3.715 25.84 3.715 ;
      POLYGON 29.06 3.455 29.015 3.455 29.015 5.205 28.815 5.205 28.815 3.455 28.77 3.455 28.77 3.255 29.06 3.255 ;
      RECT 24.675 4.455 24.875 5.205 ;
      POLYGON 24.46 3.475 24.415 3.475 24.415 4.715 24.46 4.715 24.46 4.915 24.17 4.915 24.17 4.715 24.215 4.715 24.215 3.475 24.17 3.475 24.17 3.275 24.46 3.275 ;
      POLYGON 14.34 0.665 14.295 0.665 14.295 4.745 14.095 4.745 14.095 0.665 14.05 0.665 14.05 0.465 14.34 0.465 ;
      POLYGON 20.32 -2.505 20.275 -2.505 20.275 0.465 20.32 0.465 20.32 0.665 20.275 0.665 20.275 4.745 20.075 4.745 20.075 0.665 20.03 0.665 20.03 0.465 20.075 0.465 20.075 -2.505 20.03 -2.505 20.03 -2.705 20.32 -2.705 ;
      POLYGON 30.2 2.81 30.305 2.81 30.305 3.1 29.475 3.1 29.475 4.745 29.275 4.745 29.275 2.81 29.91 2.81 29.91 2.28 30.2 2.28 ;
      POLYGON 26.76 4.04 26.715 4.04 26.715 4.745 26.515 4.745 26.515 4.04 26.47 4.04 26.47 3.84 26.76 3.84 ;
      POLYGON 23.495 4.075 23.54 4.075 23.54 4.275 23.495 4.275 23.495 4.745 23.295 4.745 23.295 4.275 23.25 4.275 23.25 4.075 23.295 4.075 23.295 2.155 23.495 2.155 ;
      RECT 21.07 3.025 21.36 4.32 ;
      POLYGON 30.9 3.09 30.855 3.09 30.855 4.285 30.655 4.285 30.655 3.09 30.61 3.09 30.61 2.89 30.9 2.89 ;
      POLYGON 28.14 3.6 28.095 3.6 28.095 4.285 27.895 4.285 27.895 3.6 27.85 3.6 27.85 3.4 28.14 3.4 ;
      POLYGON 29.98 3.53 29.935 3.53 29.935 4.05 29.735 4.05 29.735 3.53 29.69 3.53 29.69 3.33 29.98 3.33 ;
      POLYGON 16.135 3.795 16.18 3.795 16.18 3.995 15.89 3.995 15.89 3.795 15.935 3.795 15.935 3.075 16.135 3.075 ;
      POLYGON 28.59 2.735 28.695 2.735 28.695 3.025 28.555 3.025 28.555 3.825 28.355 3.825 28.355 3.025 28.195 3.025 28.195 2.735 28.3 2.735 28.3 2.205 28.59 2.205 ;
      POLYGON 27.19 3.32 27.295 3.32 27.295 3.61 27.175 3.61 27.175 3.825 26.975 3.825 26.975 3.61 26.795 3.61 26.795 3.32 26.9 3.32 26.9 2.79 27.19 2.79 ;
      POLYGON 25.03 3.195 26.17 3.195 26.17 3.485 25.335 3.485 25.335 3.825 25.135 3.825 25.135 3.485 24.74 3.485 24.74 2.665 25.03 2.665 ;
      RECT 31.115 -3.825 31.315 3.825 ;
      POLYGON 12.96 1.465 12.915 1.465 12.915 3.365 12.715 3.365 12.715 1.465 12.67 1.465 12.67 1.265 12.96 1.265 ;
      POLYGON 26.17 2.955 25.88 2.955 25.88 2.425 24.415 2.425 24.415 2.445 24.215 2.445 24.215 2.135 26.17 2.135 ;
      POLYGON 27.68 1.885 27.635 1.885 27.635 2.905 27.435 2.905 27.435 1.885 27.39 1.885 27.39 1.685 27.68 1.685 ;
      POLYGON 22.5 2.495 23.035 2.495 23.035 3.365 22.835 3.365 22.835 2.785 22.5 2.785 22.5 3.315 22.21 3.315 22.21 2.785 22.5 2.785 ;
      POLYGON 16.18 2.245 16.135 2.245 16.135 2.765 15.935 2.765 15.935 2.245 15.89 2.245 15.89 2.045 16.18 2.045 ;
      POLYGON 23.08 1.105 23.035 1.105 23.035 2.065 23.08 2.065 23.08 2.265 22.79 2.265 22.79 2.065 22.835 2.065 22.835 1.105 22.79 1.105 22.79 0.905 23.08 0.905 ;
      POLYGON 19.4 1.105 19.355 1.105 19.355 1.985 19.155 1.985 19.155 1.105 19.11 1.105 19.11 0.905 19.4 0.905 ;
      POLYGON 23.955 1.705 24 1.705 24 1.905 23.71 1.905 23.71 1.705 23.755 1.705 23.755 1.185 23.955 1.185 ;
      POLYGON 24.46 1.105 24.415 1.105 24.415 1.625 24.215 1.625 24.215 1.105 24.17 1.105 24.17 0.905 24.46 0.905 ;
      POLYGON 1.315 0.385 4.085 0.385 4.085 -0.145 4.375 -0.145 4.375 0.385 5.105 0.385 5.105 -0.145 5.395 -0.145 5.395 0.385 8.165 0.385 8.165 -0.145 8.455 -0.145 8.455 0.385 9.185 0.385 9.185 -0.145 9.475 -0.145 9.475 0.385 12.245 0.385 12.245 -0.145 12.535 -0.145 12.535 0.675 12.455 0.675 12.455 1.525 12.255 1.525 12.255 0.675 1.025 0.675 1.025 -0.145 1.315 -0.145 ;
      RECT 25.19 -0.145 25.48 1.15 ;
      RECT 21.07 -0.145 21.36 1.15 ;
      RECT 26.37 -0.145 26.66 1.15 ;
      POLYGON 14.755 0.905 14.8 0.905 14.8 1.105 14.51 1.105 14.51 0.905 14.555 0.905 14.555 -0.605 14.755 -0.605 ;
      POLYGON 15.91 0.385 18.68 0.385 18.68 -0.145 18.97 -0.145 18.97 0.675 18.895 0.675 18.895 1.065 18.695 1.065 18.695 0.675 15.62 0.675 15.62 -0.145 15.91 -0.145 ;
      POLYGON 13.555 0.385 13.66 0.385 13.66 0.675 13.16 0.675 13.16 0.385 13.265 0.385 13.265 -0.145 13.555 -0.145 ;
      POLYGON 18.895 -0.675 18.97 -0.675 18.97 -0.385 17.95 -0.385 17.95 0.145 17.66 0.145 17.66 -0.385 16.93 -0.385 16.93 0.145 16.64 0.145 16.64 -0.385 15.62 -0.385 15.62 -0.675 18.695 -0.675 18.695 -1.065 18.895 -1.065 ;
      RECT 27.55 -1.15 27.84 0.145 ;
      POLYGON 12.455 -0.675 12.535 -0.675 12.535 -0.385 11.515 -0.385 11.515 0.145 11.225 0.145 11.225 -0.385 10.495 -0.385 10.495 0.145 10.205 0.145 10.205 -0.385 7.435 -0.385 7.435 0.145 7.145 0.145 7.145 -0.385 6.415 -0.385 6.415 0.145 6.125 0.145 6.125 -0.385 3.355 -0.385 3.355 0.145 3.065 0.145 3.065 -0.385 2.335 -0.385 2.335 0.145 2.045 0.145 2.045 -0.385 1.025 -0.385 1.025 -0.675 12.255 -0.675 12.255 -1.525 12.455 -1.525 ;
      RECT 22.21 -1.15 22.5 0.145 ;
      RECT 28.73 -1.15 29.02 0.145 ;
      POLYGON 19.86 -0.465 19.815 -0.465 19.815 0.145 19.615 0.145 19.615 -0.465 19.57 -0.465 19.57 -0.665 19.86 -0.665 ;
      POLYGON 29.475 -0.665 29.52 -0.665 29.52 -0.465 29.23 -0.465 29.23 -0.665 29.275 -0.665 29.275 -1.985 29.475 -1.985 ;
      POLYGON 29.98 -1.705 29.935 -1.705 29.935 -0.775 29.735 -0.775 29.735 -1.705 29.69 -1.705 29.69 -1.905 29.98 -1.905 ;
      POLYGON 24.415 -1.105 24.46 -1.105 24.46 -0.905 24.17 -0.905 24.17 -1.105 24.215 -1.105 24.215 -1.625 24.415 -1.625 ;
      POLYGON 19.355 -1.105 19.4 -1.105 19.4 -0.905 19.11 -0.905 19.11 -1.105 19.155 -1.105 19.155 -1.985 19.355 -1.985 ;
      POLYGON 23.08 -2.065 23.035 -2.065 23.035 -1.105 23.08 -1.105 23.08 -0.905 22.79 -0.905 22.79 -1.105 22.835 -1.105 22.835 -2.065 22.79 -2.065 22.79 -2.265 23.08 -2.265 ;
      POLYGON 24 -1.705 23.955 -1.705 23.955 -1.185 23.755 -1.185 23.755 -1.705 23.71 -1.705 23.71 -1.905 24 -1.905 ;
      POLYGON 26.76 -2.145 26.715 -2.145 26.715 -1.235 26.515 -1.235 26.515 -2.145 26.47 -2.145 26.47 -2.345 26.76 -2.345 ;
      POLYGON 20.78 -2.065 20.735 -2.065 20.735 -1.235 20.535 -1.235 20.535 -2.065 20.49 -2.065 20.49 -2.265 20.78 -2.265 ;
      POLYGON 12.915 -1.465 12.96 -1.465 12.96 -1.265 12.67 -1.265 12.67 -1.465 12.715 -1.465 12.715 -3.365 12.915 -3.365 ;
      POLYGON 27.68 -2.145 27.635 -2.145 27.635 -1.625 27.435 -1.625 27.435 -2.145 27.39 -2.145 27.39 -2.345 27.68 -2.345 ;
      POLYGON 29.1 -2.85 29.205 -2.85 29.205 -2.56 29.015 -2.56 29.015 -1.695 28.815 -1.695 28.815 -2.56 28.705 -2.56 28.705 -2.85 28.81 -2.85 28.81 -3.38 29.1 -3.38 ;
      RECT 18.44 -3.315 18.73 -2.02 ;
      POLYGON 17.055 -2.245 17.1 -2.245 17.1 -2.045 16.81 -2.045 16.81 -2.245 16.855 -2.245 16.855 -4.285 17.055 -4.285 ;
      POLYGON 26.17 -2.135 24.215 -2.135 24.215 -2.445 24.415 -2.445 24.415 -2.425 25.88 -2.425 25.88 -2.955 26.17 -2.955 ;
      POLYGON 23.495 -4.275 23.54 -4.275 23.54 -4.075 23.495 -4.075 23.495 -2.155 23.295 -2.155 23.295 -4.075 23.25 -4.075 23.25 -4.275 23.295 -4.275 23.295 -4.745 23.495 -4.745 ;
      POLYGON 22.5 -3.315 22.5 -2.785 22.835 -2.785 22.835 -3.365 23.035 -3.365 23.035 -2.495 22.5 -2.495 22.5 -2.785 22.21 -2.785 22.21 -3.315 ;
      POLYGON 20.78 -3.635 20.735 -3.635 20.735 -2.615 20.535 -2.615 20.535 -3.635 20.49 -3.635 20.49 -3.835 20.78 -3.835 ;
      POLYGON 25.335 -3.485 26.17 -3.485 26.17 -3.195 25.03 -3.195 25.03 -2.665 24.74 -2.665 24.74 -3.485 25.135 -3.485 25.135 -3.825 25.335 -3.825 ;
      POLYGON 27.175 -3.61 27.295 -3.61 27.295 -3.32 27.19 -3.32 27.19 -2.79 26.9 -2.79 26.9 -3.32 26.795 -3.32 26.795 -3.61 26.975 -3.61 26.975 -3.825 27.175 -3.825 ;
      POLYGON 18.895 -3.845 19.87 -3.845 19.87 -3.025 19.58 -3.025 19.58 -3.555 18.44 -3.555 18.44 -3.845 18.695 -3.845 18.695 -4.285 18.895 -4.285 ;
      RECT 21.07 -4.32 21.36 -3.025 ;
      POLYGON 16.18 -3.795 16.135 -3.795 16.135 -3.075 15.935 -3.075 15.935 -3.795 15.89 -3.795 15.89 -3.995 16.18 -3.995 ;
      POLYGON 28.14 -4.715 28.095 -4.715 28.095 -3.075 27.895 -3.075 27.895 -4.715 27.85 -4.715 27.85 -4.915 28.14 -4.915 ;
      POLYGON 24.875 -3.915 24.92 -3.915 24.92 -3.715 24.63 -3.715 24.63 -3.915 24.675 -3.915 24.675 -5.205 24.875 -5.205 ;
      POLYGON 26.715 -4.04 26.76 -4.04 26.76 -3.84 26.47 -3.84 26.47 -4.04 26.515 -4.04 26.515 -4.745 26.715 -4.745 ;
      RECT 28.815 -5.205 29.015 -3.995 ;
      POLYGON 20.735 -4.275 20.78 -4.275 20.78 -4.075 20.49 -4.075 20.49 -4.275 20.535 -4.275 20.535 -5.205 20.735 -5.205 ;
      RECT 25.595 -5.205 25.795 -4.455 ;
    LAYER Metal3 ;
      RECT 16.35 5.42 28.14 5.62 ;
      RECT 18.65 4.96 29.06 5.16 ;
      RECT 27.85 4.5 29.52 4.7 ;
      RECT 14.05 4.5 20.78 4.7 ;
      RECT 23.25 4.5 26.76 4.7 ;
      RECT 24.17 4.04 30.9 4.24 ;
      RECT 26.01 3.58 27.22 3.78 ;
      RECT 19.57 3.58 25.38 3.78 ;
      RECT 28.31 3.58 31.36 3.78 ;
      RECT 22.79 3.12 26.3 3.32 ;
      RECT 12.67 3.12 16.18 3.32 ;
      RECT 26.93 2.66 27.68 2.86 ;
      RECT 23.25 2.2 24.46 2.4 ;
      RECT 15.89 2.2 16.64 2.4 ;
      RECT 19.11 1.74 19.86 1.94 ;
      RECT 12.21 1.28 19.86 1.48 ;
      RECT 22.79 1.28 24.46 1.48 ;
      RECT 20.49 1.28 21.24 1.48 ;
      RECT 18.65 0.82 23.08 1.02 ;
      RECT 29.69 0.82 31.36 1.02 ;
      RECT 19.57 -0.1 20.32 0.1 ;
      RECT 20.95 -0.1 31.36 0.1 ;
      RECT 14.51 -0.1 18.94 0.1 ;
      RECT 18.65 -1.02 23.08 -0.82 ;
      RECT 29.69 -1.02 31.36 -0.82 ;
      RECT 22.79 -1.48 24.46 -1.28 ;
      RECT 12.21 -1.48 19.86 -1.28 ;
      RECT 20.49 -1.48 21.24 -1.28 ;
      RECT 26.47 -1.48 27.22 -1.28 ;
      RECT 19.11 -1.94 19.86 -1.74 ;
      RECT 26.93 -1.94 27.68 -1.74 ;
      RECT 28.77 -1.94 29.52 -1.74 ;
      RECT 20.03 -2.4 20.78 -2.2 ;
      RECT 16.35 -2.4 17.1 -2.2 ;
      RECT 23.25 -2.4 24.46 -2.2 ;
      RECT 20.03 -2.86 20.78 -2.66 ;
      RECT 12.67 -3.32 16.18 -3.12 ;
      RECT 22.79 -3.32 26.3 -3.12 ;
      RECT 26.93 -3.32 28.14 -3.12 ;
      RECT 28.31 -3.78 31.36 -3.58 ;
      RECT 26.01 -3.78 27.22 -3.58 ;
      RECT 19.57 -3.78 25.38 -3.58 ;
      RECT 16.81 -4.24 18.94 -4.04 ;
      RECT 23.25 -4.7 26.76 -4.5 ;
      RECT 18.65 -5.16 29.06 -4.96 ;
    LAYER Metal4 ;
      RECT 16.395 -2.445 16.595 5.665 ;
      RECT 27.895 4.455 28.095 5.665 ;
      RECT 25.135 -5.205 25.335 5.205 ;
      RECT 18.695 -5.205 18.895 5.205 ;
      RECT 26.975 -3.365 27.175 4.285 ;
      RECT 26.055 3.075 26.255 3.825 ;
      RECT 19.615 1.235 19.815 3.825 ;
      RECT 20.995 -1.525 21.195 1.525 ;
      RECT 22.835 0.775 23.035 1.525 ;
      RECT 22.835 -1.525 23.035 -0.775 ;
      RECT 19.615 -3.825 19.815 -1.235 ;
      RECT 20.535 -2.905 20.735 -2.155 ;
      RECT 26.055 -3.825 26.255 -3.075 ;
  END
END sense_amp

END LIBRARY

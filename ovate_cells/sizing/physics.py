BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    if temp_c < -273.15:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * (temp_c + 273.15) / CHARGE

# Measurements on ngspice wrdata output


class MeasureError(Exception):
    pass

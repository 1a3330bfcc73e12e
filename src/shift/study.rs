// Id-Vg shift-method study

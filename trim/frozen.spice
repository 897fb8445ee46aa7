.param trim_code = 3

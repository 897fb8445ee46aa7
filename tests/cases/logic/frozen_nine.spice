.param trim_code = 9

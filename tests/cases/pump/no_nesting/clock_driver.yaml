../../../../design/clock_driver.yaml
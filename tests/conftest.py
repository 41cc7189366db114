def pytest_configure(config):
    config.addinivalue_line("markers", "kit: runs the IHP SG13G2 kit DRC/LVS (slow, needs $PDK_ROOT)")

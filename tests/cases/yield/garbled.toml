not = [toml

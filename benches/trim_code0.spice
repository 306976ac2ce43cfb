* trim pins held at code 0, each through 1 kOhm
vtrim trimlow 0 0
rtrim0 trimlow trim0 1k
rtrim1 trimlow trim1 1k
rtrim2 trimlow trim2 1k
rtrim3 trimlow trim3 1k
rtrim4 trimlow trim4 1k
rtrim5 trimlow trim5 1k

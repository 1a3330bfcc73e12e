# The committed calibration with both surfaces of the upper half moved 40 mV along ΔVtp, so that the upper
# half puts every root 40 mV below the single fit's.

generator = "committed calibration with split.upper moved by 40 mV along ΔVtp"
run = "derived from the committed calibration, no simulation"
tp = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]
tn = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]

[geometry]
stages = 11
k = 10
m = 30
vdd = 1.8

[t0]
b = [[0.4717794743368647, 0.2737468931060184, 0.3579984366258559], [0.30914561609189406, 0.04576518733484905, 0.05155267738664731], [0.2757974879111954, 0.0040859871220075665, 0.22401093168866315]]

[t12]
b = [[0.3229484739025217, 0.03169654046431404, -0.4159905113451364], [0.3841082187542617, 0.1862462924973475, -0.5721859187262645], [0.6276239187008122, 0.3945919423491204, 0.252019268561901]]

[split]
row = 4

[split.lower.t0]
b = [[0.4717801269244741, 0.26836619393267347, 0.2931968763928871], [0.30913465025008113, 0.041405253181585305, 0.0009843749886662143], [0.27582941257407256, 0.005060736393037203, 0.23028753871459634]]

[split.lower.t12]
b = [[0.3229542267500823, 0.03829732096919914, -0.33764433670331323], [0.38411649218528265, 0.18872441101540752, -0.5438075499762606], [0.6273387884914048, 0.349529150960912, -0.23996404556527734]]

[split.upper.t0]
b = [[0.48318225606916304, 0.3018878025092161, 0.43180954913311076], [0.31097581333741076, 0.049680487132685, 0.10030071260220817], [0.27629724147694945, 0.02208109450350034, 0.2334987812379618]]

[split.upper.t12]
b = [[0.32368709202254353, -0.0011115896925573826, -0.4984079679244967], [0.3906859327457953, 0.14057922605235193, -0.5977824925675556], [0.6432688554794078, 0.4164042787544031, 0.5243854060052121]]

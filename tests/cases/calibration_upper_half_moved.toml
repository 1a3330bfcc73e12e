# The committed calibration with both surfaces of the upper half moved 40 mV along ΔVtp, so that the upper
# half puts every root 40 mV below the single fit's. The stored grid periods are the committed ones, unmoved.

generator = "committed calibration with split.upper moved by 40 mV along ΔVtp"
run = "derived from the committed calibration, no simulation"
tp = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]
tn = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]
# Ring periods in seconds (base, pMOS-scaled, nMOS-scaled), row i at tp[i] and column j at tn[j]
periods = [
    # tp = -0.1
    [
        [4.62083149383022e-9, 6.055151285087915e-9, 2.914154324554322e-9],
        [4.69246109347972e-9, 6.189683788414104e-9, 2.976003950178902e-9],
        [4.767165647044094e-9, 6.331317363608859e-9, 3.038340498930818e-9],
        [4.845139059468138e-9, 6.480473939299984e-9, 3.101097800053093e-9],
        [4.926596883755883e-9, 6.637587869449321e-9, 3.1642291768744534e-9],
        [5.011849530215261e-9, 6.803102630890682e-9, 3.22769350282775e-9],
        [5.101167172430964e-9, 6.977567957730309e-9, 3.291457791386643e-9],
        [5.194919021761743e-9, 7.1614514071715454e-9, 3.355556574450204e-9],
        [5.293437218984985e-9, 7.355477812548955e-9, 3.4199939502650732e-9],
    ],
    # tp = -0.075
    [
        [4.6794750981498205e-9, 6.148522464436691e-9, 2.9876996082927162e-9],
        [4.751448343752837e-9, 6.2860070778828595e-9, 3.051082450560789e-9],
        [4.826477747497345e-9, 6.430628484203608e-9, 3.114801582253484e-9],
        [4.904742990030004e-9, 6.582792751485339e-9, 3.1788181767872307e-9],
        [4.986499862390622e-9, 6.7429160036274915e-9, 3.243071453237731e-9],
        [5.072032415558841e-9, 6.911465143645036e-9, 3.307539923628312e-9],
        [5.1616155201902645e-9, 7.088931667165282e-9, 3.372182502978235e-9],
        [5.25560039351273e-9, 7.275902441415317e-9, 3.437022830646736e-9],
        [5.354396154590807e-9, 7.472977199978145e-9, 3.5021433489551583e-9],
    ],
    # tp = -0.05
    [
        [4.741853184083845e-9, 6.243339246398405e-9, 3.066226962000307e-9],
        [4.814170710534038e-9, 6.3836621053595606e-9, 3.131133980649477e-9],
        [4.88948496971106e-9, 6.5311333663327385e-9, 3.196271017746136e-9],
        [4.968077040770556e-9, 6.6861501935532705e-9, 3.261546713075861e-9],
        [5.050100744943857e-9, 6.849124971628187e-9, 3.326940338161499e-9],
        [5.135873551629082e-9, 7.020505707490316e-9, 3.3923997129463323e-9],
        [5.225705175761708e-9, 7.200821394214517e-9, 3.457947668080929e-9],
        [5.32000302247454e-9, 7.390650692049546e-9, 3.5235822871567602e-9],
        [5.419054942458892e-9, 7.590690460677717e-9, 3.589407408371304e-9],
    ],
    # tp = -0.025
    [
        [4.808265709644763e-9, 6.339570198862662e-9, 3.1500891131568403e-9],
        [4.880936244806901e-9, 6.482577063394886e-9, 3.2165407687981815e-9],
        [4.9565554581085164e-9, 6.6327471896056495e-9, 3.283099562826593e-9],
        [5.035382644812715e-9, 6.790447461109637e-9, 3.349642323147688e-9],
        [5.117690613208756e-9, 6.956107743660157e-9, 3.4161935017237342e-9],
        [5.203759105366171e-9, 7.130147379302763e-9, 3.4827060214734543e-9],
        [5.293862226021048e-9, 7.313146605419553e-9, 3.549173031105008e-9],
        [5.388420425731496e-9, 7.505726888579466e-9, 3.6156837393817877e-9],
        [5.487806017223331e-9, 7.708603855369461e-9, 3.6822960152770572e-9],
    ],
    # tp = 0
    [
        [4.8790953169206445e-9, 6.4371668704697715e-9, 3.2396854837930612e-9],
        [4.952070148578393e-9, 6.582712671774415e-9, 3.307724532763196e-9],
        [5.0279956775751144e-9, 6.735402094694084e-9, 3.375698136913173e-9],
        [5.107123468751347e-9, 6.895604960497796e-9, 3.4435658738268232e-9],
        [5.18971097416518e-9, 7.0637539885889894e-9, 3.511308926844929e-9],
        [5.276016187401282e-9, 7.240330682197045e-9, 3.578881245267279e-9],
        [5.366415476392625e-9, 7.4258898514372845e-9, 3.646374214965012e-9],
        [5.461260104452298e-9, 7.621123246005809e-9, 3.713806577062486e-9],
        [5.56095884658834e-9, 7.826768181405774e-9, 3.781331421791278e-9],
    ],
    # tp = 0.025
    [
        [4.954709989827426e-9, 6.53612641148166e-9, 3.335486807575102e-9],
        [5.027975213196064e-9, 6.684046858249818e-9, 3.405132528826111e-9],
        [5.104228783012292e-9, 6.839070377274055e-9, 3.474577445365193e-9],
        [5.183682253177399e-9, 7.001612739215556e-9, 3.5437869582456235e-9],
        [5.266568153679622e-9, 7.172100572955738e-9, 3.612753165389161e-9],
        [5.353177559592774e-9, 7.351060825317081e-9, 3.681511581241605e-9],
        [5.443864459493255e-9, 7.539091309954544e-9, 3.750074642954913e-9],
        [5.539048322565619e-9, 7.736911277935865e-9, 3.818592892475763e-9],
        [5.639105537085431e-9, 7.945310670094007e-9, 3.887132045303297e-9],
    ],
    # tp = 0.05
    [
        [5.0356125207579016e-9, 6.636426469077824e-9, 3.438011056176236e-9],
        [5.109215084959161e-9, 6.786502731949131e-9, 3.509307083755489e-9],
        [5.185802152309344e-9, 6.943681303354714e-9, 3.5802742174295254e-9],
        [5.26555620793656e-9, 7.108400225903154e-9, 3.6508986763566766e-9],
        [5.3487545927880504e-9, 7.2811447581295375e-9, 3.7211840734260236e-9],
        [5.435685974745088e-9, 7.462412896180183e-9, 3.791221011566017e-9],
        [5.526726893420024e-9, 7.652840186298102e-9, 3.860989784083953e-9],
        [5.622250518807029e-9, 7.853199047766287e-9, 3.930692859469368e-9],
        [5.722719101496579e-9, 8.064322328152158e-9, 4.0004076911232076e-9],
    ],
    # tp = 0.075
    [
        [5.122311633547497e-9, 6.738063780862805e-9, 3.547847779928704e-9],
        [5.1963178866724646e-9, 6.890179045289723e-9, 3.620852851802303e-9],
        [5.273224265613426e-9, 7.049419318617995e-9, 3.69341809324565e-9],
        [5.353312158175667e-9, 7.2161516684389e-9, 3.7655438472853105e-9],
        [5.436859470472603e-9, 7.391023261250542e-9, 3.837247824881805e-9],
        [5.524147860472773e-9, 7.574487576860104e-9, 3.908653773917496e-9],
        [5.615582560565049e-9, 7.76729947718983e-9, 3.979826772855501e-9],
        [5.711501963458102e-9, 7.970188971376211e-9, 4.050869609146873e-9],
        [5.8123764236686245e-9, 8.184039407685118e-9, 4.121956857358241e-9],
    ],
    # tp = 0.1
    [
        [5.215444289027229e-9, 6.841161666646831e-9, 3.6656748671220805e-9],
        [5.289786968793078e-9, 6.995130319234214e-9, 3.740480126173487e-9],
        [5.367083065002356e-9, 7.156210023827054e-9, 3.814735963613706e-9],
        [5.447579288286119e-9, 7.324961933851688e-9, 3.888496760365584e-9],
        [5.5315306374091055e-9, 7.501863373142239e-9, 3.9617980715728285e-9],
        [5.619247238571655e-9, 7.687488106916967e-9, 4.034736835929953e-9],
        [5.7111093187286015e-9, 7.882637152245042e-9, 4.107445233668241e-9],
        [5.8074892008860055e-9, 8.088048710045716e-9, 4.180053543041296e-9],
        [5.908852990128421e-9, 8.304690237863754e-9, 4.252670325899966e-9],
    ],
]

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
